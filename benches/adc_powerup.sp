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
* Near mid-scale the three corners put the input at nearly the same place in its code,
* because their gains differ by 0.5% at most. From the precise positions of adc_dc at
* +-0.121 V, 0.0596 V sits at 543.48 (tt), 543.39 (slow_cold) and 543.56 (fast_hot).
* At 0.30069 V the corners spread over one LSB, and the smallest residue was 0.023 LSB
* at slow_cold.
.param vin = 0.0596
VINP inp_source 0 pwl(0 0 {tramp} {vcm + vin/2})
VINN inn_source 0 pwl(0 0 {tramp} {vcm - vin/2})
RINP inp_source inp 300
RINN inn_source inn 300

* READOUT
* Same timing as after the short reset of adc_dc, 24 clocks later
.param tconv = {12*tclk}
.param tread = {10.5n + (16.5 + 24)*tclk + 20n}
.param tstop = {tread + 2*tconv + 5n}

.csparam tconv = {tconv}
.csparam tread = {tread}
.csparam tstop = {tstop}
.csparam vin = {vin}
.csparam vref = {vref}
.csparam vsupply = {vdd}

.option method=gear reltol=1e-4

.control
save v(code) v(xcore.top_p) v(xcore.top_n) v(xcore.cmp_clk)
* ngspice cuts trtol from 7 to 1 for the d_cosim and bridge devices, which only
* shortens the analog steps. Back at 7, a run at tt took 40% less time, and its 80
* comparator residues moved by at most 0.018 LSB.
set xtrtol=7
tran 0.2n $&tstop 0 1n
if length(time) = 0
  quit 1
end

* THREE CODES
let codes = vector(3)
let index = 0
while index < 3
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
echo "code_1 = $&code_1"
echo "code_2 = $&code_2"
echo "code_3 = $&code_3"
echo "first_code_shift_lsb = $&shift"
echo "reference_code_error_lsb = $&reference_error"
let residue_expected = 30
.endc
.include $ROOT/benches/residue.inc
.end
