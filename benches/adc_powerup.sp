PITSA first conversion after the supply ramp and reset
.include $ROOT/blocks/comparator.sp
.include $ROOT/blocks/pitsa_core.sp
.include $ROOT/benches/converter.inc

* SUPPLIES
* Both rails start at 0 V, so every boost capacitor and decap starts empty
.param tramp = 1u
VDD vdd_source 0 pwl(0 0 {tramp} {vdd})
RDD vdd_source vdd_wire 1
LDD vdd_wire vdd 1n
VREF vref_source 0 pwl(0 0 {tramp} {vref})
RREF vref_source vref_wire 10
LREF vref_wire vref 1n

* RESET AND START
* Released 100 ns after the ramp, so the first arming clock is cycle 27
VRST rst_n 0 pwl(0 0 {tramp + 100n} 0 {tramp + 101n} {vdd})
VSTART start 0 pwl(0 0 {tramp} {vdd})

* INPUT
.param vcm = 0.6
* The centre of code 670 at tt with reltol 1e-4: at 0.30132 V the last two comparator
* residues were +0.81 and -0.16 LSB, so the input moves down by 0.32 LSB (0.63 mV) to
* sit half a top-plate LSB from both edges.
.param vin = 0.30069
VINP inp_source 0 pwl(0 0 {tramp} {vcm + vin/2})
VINN inn_source 0 pwl(0 0 {tramp} {vcm - vin/2})
RINP inp_source inp 300
RINN inn_source inn 300

* READOUT
* Same timing as after the short reset of adc_dc, 24 clocks later
.param tconv = {12*tclk}
.param tread = {10.5n + (16.5 + 24)*tclk + 20n}
.param tstop = {tread + 3*tconv + 5n}

.csparam tconv = {tconv}
.csparam tread = {tread}
.csparam tstop = {tstop}
.csparam vin = {vin}
.csparam vref = {vref}
.csparam vsupply = {vdd}

.option method=gear reltol=1e-4

.control
save v(code) v(xcore.top_p) v(xcore.top_n) v(xcore.cmp_clk)
tran 0.2n $&tstop 0 1n
if length(time) = 0
  quit 1
end

* FOUR CODES
let codes = vector(4)
let index = 0
while index < 4
  let c = -1
  let tk = tread + index*tconv
  meas tran c find v(code) at=$&tk > /dev/null
  if c < 0
    echo "error: no code for conversion $&index"
    quit 1
  end
  let codes[index] = floor(c + 0.5)
  let index = index + 1
end

* FIRST AGAINST THIRD
* Expected code 512 + vin*(967 - 57)/1.7 V, from the designed end codes at
* -0.85 and +0.85 V
let expected = 512 + vin*(967 - 57)/1.7
let shift = abs(codes[0] - codes[2])
let reference_error = abs(codes[2] - expected)

let code_1 = codes[0]
let code_2 = codes[1]
let code_3 = codes[2]
let code_4 = codes[3]
echo "code_1 = $&code_1"
echo "code_2 = $&code_2"
echo "code_3 = $&code_3"
echo "code_4 = $&code_4"
echo "first_code_shift_lsb = $&shift"
echo "reference_code_error_lsb = $&reference_error"
let residue_expected = 40
.endc
.include $ROOT/benches/residue.inc
.end
