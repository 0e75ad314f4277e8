comparator testbench: offset, resolve time, preamp gain, input capacitance, noise
.include $ROOT/blocks/comparator.sp

.param tclk=41.667n
.param tfirst=30n

* SUPPLIES
VDUT vdut 0 {vdd}
VDIG vdig 0 {vdd}
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vref 10

* CLOCK AND ENABLE THROUGH KIT BUFFERS
* The preamp is on for the first, flushing edge, so that the latch starts from the
* input's decision, and off just after it. It wakes again on the next falling clock
* edge, half a clock before the deciding edge, which is less time than a conversion
* gives it (a clock before the first decision).
VCLK clksrc 0 dc 0 pulse(0 {vdd} {tfirst-0.5n} 1n 1n {tclk/2-1n} {tclk})
RCLK clksrc clkin 50
XBCLK clk clkin vdig 0 sg13g2_buf_2
VEN ensrc 0 dc {vdd} pwl(0 0 2n 0 3n {vdd} {tfirst+2n} {vdd} {tfirst+3n} 0
+ {tfirst+tclk/2-0.5n} 0 {tfirst+tclk/2+0.5n} {vdd})
REN ensrc enin 50
XBEN en enin vdig 0 sg13g2_buf_1

* INPUTS
* The trim sources carry the offset search. The square sources stay flat until the resolve run.
VCMP cmp 0 0.6
VTRIMP trimp cmp dc 0
VSQP srcp trimp dc 0 ac 0.5 pulse(0 0 1 1n 1n 1 2)
RSP srcp topp 300 noisy=0
VCMN cmn 0 0.6
VTRIMN trimn cmn dc 0
VSQN srcn trimn dc 0 ac -0.5 pulse(0 0 1 1n 1n 1 2)
RSN srcn topn 300 noisy=0

* DAC STAND-IN
XCDP topp 0 cap_cmim w=40u l=40u
XCDN topn 0 cap_cmim w=40u l=40u

* Zero-volt current probes, for the input capacitance only.
VPRBP topp inp 0
VPRBN topn inn 0

* DEVICE UNDER TEST AND ITS LOAD
XDUT vdut vref 0 en clk inp inn q qb comparator
XBQ qbuf q vdig 0 sg13g2_buf_1

.option method=gear reltol=1e-4

.control
* Results are kept in shell variables because every analysis opens a new plot.
* A figure that is never set keeps its sentinel and fails the run below.
set failed = 0
set tclk = 41.667e-9                 ; same as tclk above
set tfirst = 30e-9                   ; same as tfirst above
set preamp_gain = -1
set preamp_pole_ns = -1
set cin_ff = -1
set noise_est_uvrms = -1
set offset_mv = 999
set resolve_ns = -1
set ipreamp_ua = -1
let vdd_v = @vdut[dc]
set vdd_value = "$&vdd_v"

* PREAMP GAIN, POLE AND INPUT CAPACITANCE
* The latch sits in precharge at this operating point, with the preamp enabled.
ac dec 20 1e5 1e10
let gain = mag((v(xdut.outp)-v(xdut.outn))/(v(inp)-v(inn)))
let cin = imag(i(vprbp)/v(inp))/(2*pi*frequency)
let gain_dc = gain[0]
let gain3db = gain_dc/sqrt(2)
let f3db = -1
meas ac f3db when gain=gain3db fall=1 > /dev/null
let cin_f = -1
meas ac cin_f find cin at=1e7 > /dev/null
if f3db < 0 or cin_f < 0
  echo "error: ac measurement failed"
  set failed = 1
end
let pole_ns = 1e9/(2*pi*f3db)
let cin_ff = 1e15*cin_f
set preamp_gain = "$&gain_dc"
set preamp_pole_ns = "$&pole_ns"
set cin_ff = "$&cin_ff"
let noise_uv = -1

* PREAMP NOISE
* The sentinel above stays in the ac plot when the noise run fails.
* Source resistors are noiseless because their kT/C is counted with the sampled array.
noise v(xdut.outp,xdut.outn) vsqp dec 20 1e3 5e9
setplot noise1
let nout = onoise_spectrum*onoise_spectrum
let nout_v = sqrt(integ(nout))
let noise_uv = 1e6*nout_v[length(nout_v)-1]/$preamp_gain
set noise_est_uvrms = "$&noise_uv"

* OFFSET SEARCH
* Bisection on a static input. The first edge flushes the latch, the second one decides.
save v(clk) v(q) i(vdut) i(vrefsrc)
set low = -0.04
set high = 0.04
repeat 14
  let mid = ($low+$high)/2
  alter vtrimp dc = $&mid/2
  alter vtrimn dc = -$&mid/2
  set mid = "$&mid"
  tran 0.1n 75n
  let qend = v(q)[length(v(q))-1]
  if qend > 0.5*$vdd_value
    set high = $mid
  else
    set low = $mid
  end
  destroy
end
let offset = ($low+$high)/2
if offset < -0.0399 or offset > 0.0399
  echo "error: offset outside the search range"
  set failed = 1
end
let offset_mv = 1e3*offset
set offset_mv = "$&offset_mv"
set offset = "$&offset"

* RESOLVE TIME
* One millivolt either side of the trip point, switched in the low half of the clock.
alter vtrimp dc = $offset/2
alter vtrimn dc = -$offset/2
let tsw = $tfirst + $tclk/2 + 5e-9
let tper = 2*$tclk
alter @vsqp[pulse] = [ -0.5m 0.5m $&tsw 1n 1n $tclk $&tper ]
alter @vsqn[pulse] = [ 0.5m -0.5m $&tsw 1n 1n $tclk $&tper ]
tran 0.1n 160n
let vh = 0.5*$vdd_value
let tedge1 = $tfirst + $tclk - 2e-9
let tedge2 = $tfirst + 2*$tclk - 2e-9
let tclkr1 = -1
let tclkr2 = -1
let tqr = -1
let tqf = -1
meas tran tclkr1 when v(clk)=vh rise=1 td=$&tedge1 > /dev/null
meas tran tclkr2 when v(clk)=vh rise=1 td=$&tedge2 > /dev/null
meas tran tqr when v(q)=vh rise=1 td=$&tedge1 > /dev/null
meas tran tqf when v(q)=vh fall=1 td=$&tedge2 > /dev/null
if tclkr1 < 0 or tclkr2 < 0 or tqr < 0 or tqf < 0
  echo "error: latch did not resolve one millivolt"
  set failed = 1
end
let trise = tqr - tclkr1
let tfall = tqf - tclkr2
if trise < 0 or trise > $tclk/2 or tfall < 0 or tfall > $tclk/2
  echo "error: decision outside its clock phase"
  set failed = 1
end
let tworst = trise
if tfall > trise
  let tworst = tfall
end
let resolve_ns = 1e9*tworst
set resolve_ns = "$&resolve_ns"

* PREAMP SUPPLY CURRENT
* Averaged in a precharge half, so the latch draws only leakage. The preamp runs from
* VREF, so the current is that of VDD and VREF together.
let tlow0 = $tfirst + 2*$tclk + $tclk/2 + 5e-9
let tlow1 = $tfirst + 3*$tclk - 3e-9
let isupply = 1
let ireference = 1
meas tran isupply avg i(vdut) from=$&tlow0 to=$&tlow1 > /dev/null
meas tran ireference avg i(vrefsrc) from=$&tlow0 to=$&tlow1 > /dev/null
let ipreamp_ua = -1e6*(isupply + ireference)
if ipreamp_ua < 1
  echo "error: preamp supply current missing"
  set failed = 1
end
set ipreamp_ua = "$&ipreamp_ua"

* CHECK AND PRINT
if $preamp_gain <= 0 or $preamp_pole_ns <= 0 or $cin_ff <= 0 or $noise_est_uvrms <= 0
  set failed = 1
end
if $resolve_ns <= 0 or $ipreamp_ua <= 0 or $offset_mv > 100
  set failed = 1
end
if $failed > 0
  echo "error: a measurement failed"
  quit 1
end
echo "resolve_ns = $resolve_ns"
echo "offset_mv = $offset_mv"
echo "preamp_gain = $preamp_gain"
echo "preamp_pole_ns = $preamp_pole_ns"
echo "cin_ff = $cin_ff"
echo "ipreamp_ua = $ipreamp_ua"
echo "noise_est_uvrms = $noise_est_uvrms"
quit 0
.endc
.end
