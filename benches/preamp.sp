preamp testbench: gain, pole, input capacitance and supply current into a latch load

* SUPPLIES
* Source resistances as at the level above (VDD 1 ohm, VREF 10 ohm).
VDDSRC vddsrc 0 {vdd}
RDD vddsrc vdd 1
VDIG vdig 0 {vdd}
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vref 10

* ENABLE THROUGH A KIT BUFFER
VEN ensrc 0 dc {vdd}
REN ensrc enin 50
XBEN en enin vdig 0 sg13g2_buf_1

* INPUTS
VCMP cmp 0 0.6
VSIGP srcp cmp dc 0 ac 0.5
RSP srcp topp 300
VCMN cmn 0 0.6
VSIGN srcn cmn dc 0 ac -0.5
RSN srcn topn 300

* DAC STAND-IN
XCDP topp 0 cap_cmim w=40u l=40u
XCDN topn 0 cap_cmim w=40u l=40u

* Zero-volt probes for the input current
VPRBP topp inp 0
VPRBN topn inn 0

* DEVICE UNDER TEST
XDUT vdd vref 0 en inp inn outp outn preamp

* LATCH LOAD
* A copy of the StrongARM input pair in precharge: drains at VDD, the clocked tail off.
XLP vdd outp ltail 0 sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLN vdd outn ltail 0 sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLCK ltail 0 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCWP outp 0 cparasitic c=5f
XCWN outn 0 cparasitic c=5f

.option method=gear reltol=1e-4

.control
set num_threads=1
set failed = 0

* OPERATING POINT
op
let isupply = -i(vddsrc)
let ireference = -i(vrefsrc)
let ipreamp_ua = 1e6*(isupply + ireference)
let vocm_v = (v(outp) + v(outn))/2
set ipreamp_ua = "$&ipreamp_ua"
set vocm_v = "$&vocm_v"

* GAIN, POLE AND INPUT CAPACITANCE
ac dec 20 1e5 1e10
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let cin = imag(i(vprbp)/v(inp))/(2*pi*frequency)
let gain_dc = gain[0]
let gain3db = gain_dc/sqrt(2)
let f3db = -1
meas ac f3db when gain=gain3db fall=1 > /dev/null
let cin_f = -1
meas ac cin_f find cin at=1e7 > /dev/null
if f3db <= 0 or cin_f <= 0 or gain_dc <= 0
  echo "error: ac measurement failed"
  set failed = 1
end
let pole_ns = 1e9/(2*pi*f3db)
let cin_ff = 1e15*cin_f
set preamp_gain = "$&gain_dc"
set preamp_pole_ns = "$&pole_ns"
set cin_ff = "$&cin_ff"

* CHECK AND PRINT
if $ipreamp_ua < 1 or $vocm_v <= 0
  echo "error: preamp operating point missing"
  set failed = 1
end
if $failed > 0
  echo "error: a measurement failed"
  quit 1
end
echo "preamp_gain = $preamp_gain"
echo "preamp_pole_ns = $preamp_pole_ns"
echo "cin_ff = $cin_ff"
echo "ipreamp_ua = $ipreamp_ua"
echo "vocm_v = $vocm_v"
quit 0
.endc
.end
