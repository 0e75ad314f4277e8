PITSA code shift under a 40 mVpp square wave on VDD
.include $ROOT/blocks/comparator.sp
.include $ROOT/blocks/pitsa_core.sp
.include $ROOT/benches/converter.inc

* SUPPLY BURST
* One conversion of square wave, added in series with the supply. It steps in
* during tracking, puts two edges by the sampling instant (offsets early and
* late) and one edge a fixed lead ahead of each of the ten comparisons, then
* steps out after the result is taken. polarity = 1 makes the early edge fall.
* tcell is the delay from the clock pad to SAMPLE and CMP_CLK, 1.3 to 1.6 ns
* over the corners.
.param tcell = 1.4n
.subckt supply_burst plus minus tbegin=0 polarity=1 early=0 late=6n lead=1n
.param swing = {20m*polarity}
.param tedge = 1n
.param tin = {tbegin + 10.5n + 4.5*tclk + 5n}
.param ttrack = {tbegin + 10.5n + 5.5*tclk + tcell}
.param tsample = {tbegin + 10.5n + 6.5*tclk + tcell}
.param tcompare = {tbegin + 10.5n + 7*tclk + tcell - lead}
.param tout = {tbegin + 10.5n + 16.5*tclk + 5n}
VBURST plus minus pwl(0 0
+ {tin - tedge/2} 0 {tin + tedge/2} {-swing}
+ {ttrack - tedge/2} {-swing} {ttrack + tedge/2} {swing}
+ {tsample + early - tedge/2} {swing} {tsample + early + tedge/2} {-swing}
+ {tsample + late - tedge/2} {-swing} {tsample + late + tedge/2} {swing}
+ {tcompare - tedge/2} {swing} {tcompare + tedge/2} {-swing}
+ {tcompare + tclk - tedge/2} {-swing} {tcompare + tclk + tedge/2} {swing}
+ {tcompare + 2*tclk - tedge/2} {swing} {tcompare + 2*tclk + tedge/2} {-swing}
+ {tcompare + 3*tclk - tedge/2} {-swing} {tcompare + 3*tclk + tedge/2} {swing}
+ {tcompare + 4*tclk - tedge/2} {swing} {tcompare + 4*tclk + tedge/2} {-swing}
+ {tcompare + 5*tclk - tedge/2} {-swing} {tcompare + 5*tclk + tedge/2} {swing}
+ {tcompare + 6*tclk - tedge/2} {swing} {tcompare + 6*tclk + tedge/2} {-swing}
+ {tcompare + 7*tclk - tedge/2} {-swing} {tcompare + 7*tclk + tedge/2} {swing}
+ {tcompare + 8*tclk - tedge/2} {swing} {tcompare + 8*tclk + tedge/2} {-swing}
+ {tcompare + 9*tclk - tedge/2} {-swing} {tcompare + 9*tclk + tedge/2} {swing}
+ {tout - tedge/2} {swing} {tout + tedge/2} 0)
.ends supply_burst

* SUPPLIES
VDD vdd_source 0 pwl(0 0 20n {vdd})
RDD wave12 vdd_wire 1
LDD vdd_wire vdd 1n
VREF vref_source 0 pwl(0 0 20n {vref})
RREF vref_source vref_wire 10
LREF vref_wire vref 1n

* WAVE PHASES
* Conversions 0, 5 and 10 are clean. The others repeat four phases per input:
*   phase  polarity  edges by the sampling instant  lead before each comparison
*   1      +1        2 ns early and 2 ns late        1 ns
*   2      -1        2 ns early and 2 ns late        1 ns
*   3      +1        at it and 6 ns late             2.5 ns
*   4      -1        at it and 6 ns late             2.5 ns
.param tconv = {12*tclk}
XW1 wave1 vdd_source supply_burst tbegin={1*tconv} polarity=1 early=-2n late=2n lead=1n
XW2 wave2 wave1 supply_burst tbegin={2*tconv} polarity=-1 early=-2n late=2n lead=1n
XW3 wave3 wave2 supply_burst tbegin={3*tconv} polarity=1 early=0 late=6n lead=2.5n
XW4 wave4 wave3 supply_burst tbegin={4*tconv} polarity=-1 early=0 late=6n lead=2.5n
XW5 wave5 wave4 supply_burst tbegin={6*tconv} polarity=1 early=-2n late=2n lead=1n
XW6 wave6 wave5 supply_burst tbegin={7*tconv} polarity=-1 early=-2n late=2n lead=1n
XW7 wave7 wave6 supply_burst tbegin={8*tconv} polarity=1 early=0 late=6n lead=2.5n
XW8 wave8 wave7 supply_burst tbegin={9*tconv} polarity=-1 early=0 late=6n lead=2.5n
XW9 wave9 wave8 supply_burst tbegin={11*tconv} polarity=1 early=-2n late=2n lead=1n
XW10 wave10 wave9 supply_burst tbegin={12*tconv} polarity=-1 early=-2n late=2n lead=1n
XW11 wave11 wave10 supply_burst tbegin={13*tconv} polarity=1 early=0 late=6n lead=2.5n
XW12 wave12 wave11 supply_burst tbegin={14*tconv} polarity=-1 early=0 late=6n lead=2.5n

* RESET AND START
VRST rst_n 0 pwl(0 0 100n 0 101n {vdd})
VSTART start 0 pwl(0 0 20n {vdd})

* INPUTS
* Centres of codes 508, 512 and 516 at 1.9 mV per LSB. The 512 input sits half
* an LSB above the MSB tie, so the MSB decision has the least margin there. At tt
* with reltol 1e-4 the last residues of the clean conversions are -0.53, -0.51 and
* -0.50 LSB, half a top-plate LSB (0.49) below the edge above.
.param vcm = 0.6
.param tstep = {10.5n + 4.5*tclk + 2n}
.param vlow = -6.7m
.param vmid = 0.9m
.param vhigh = 8.5m
VINP inp_source 0 pwl(0 0 20n {vcm + vlow/2}
+ {tstep + 5*tconv} {vcm + vlow/2} {tstep + 5*tconv + 1n} {vcm + vmid/2}
+ {tstep + 10*tconv} {vcm + vmid/2} {tstep + 10*tconv + 1n} {vcm + vhigh/2})
VINN inn_source 0 pwl(0 0 20n {vcm - vlow/2}
+ {tstep + 5*tconv} {vcm - vlow/2} {tstep + 5*tconv + 1n} {vcm - vmid/2}
+ {tstep + 10*tconv} {vcm - vmid/2} {tstep + 10*tconv + 1n} {vcm - vhigh/2})
RINP inp_source inp 300
RINN inn_source inn 300

* READOUT
.param tread = {10.5n + 16.5*tclk + 20n}
.param tstop = {tread + 14*tconv + 5n}

.csparam tclk = {tclk}
.csparam tconv = {tconv}
.csparam tread = {tread}
.csparam tstop = {tstop}
.csparam vref = {vref}
.csparam vsupply = {vdd}

.option method=gear reltol=1e-4

.control
save v(code) v(vdd) v(xcore.top_p) v(xcore.top_n) v(xcore.cmp_clk)
* ngspice cuts trtol from 7 to 1 for the d_cosim and bridge devices, which only
* shortens the analog steps. Back at 7, a run at tt took 40% less time, and its 80
* comparator residues moved by at most 0.018 LSB.
set xtrtol=7
tran 0.2n $&tstop 0 1n
if length(time) = 0
  quit 1
end

* FIFTEEN CODES
let codes = vector(15)
let index = 0
while index < 15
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

* SHIFTS FROM THE CLEAN CODES
* worst_phase stays 0 when no phase moves any code
let targets = vector(3)
let targets[0] = 508
let targets[1] = 512
let targets[2] = 516
let clean = vector(3)
let worst_code = vector(3)
let shift = 0
let worst_phase = 0
let reference_error = 0
let input = 0
while input < 3
  let clean[input] = codes[5*input]
  let worst_code[input] = clean[input]
  if abs(clean[input] - targets[input]) > reference_error
    let reference_error = abs(clean[input] - targets[input])
  end
  let input_shift = 0
  let phase = 1
  while phase < 5
    let moved = abs(codes[5*input + phase] - clean[input])
    if moved > input_shift
      let input_shift = moved
      let worst_code[input] = codes[5*input + phase]
    end
    if moved > shift
      let shift = moved
      let worst_phase = phase
    end
    let phase = phase + 1
  end
  let input = input + 1
end

* ON-CHIP RIPPLE
* Peak to peak on the decap from just before sampling to the last decision,
* clean and in phase 1, both at the 512 input
let ripple = vector(2)
let window = 0
while window < 2
  let tfrom = (5 + window)*tconv + 6*tclk
  let tto = tfrom + 10.5*tclk
  let vdd_max = -99
  let vdd_min = 99
  meas tran vdd_max max v(vdd) from=$&tfrom to=$&tto > /dev/null
  meas tran vdd_min min v(vdd) from=$&tfrom to=$&tto > /dev/null
  if vdd_max < -9 | vdd_min > 9
    echo "error: supply ripple not measured"
    quit 1
  end
  let ripple[window] = (vdd_max - vdd_min)*1000
  let window = window + 1
end
let ripple_clean = ripple[0]
let ripple_wave = ripple[1]

let clean_508 = clean[0]
let clean_512 = clean[1]
let clean_516 = clean[2]
let worst_508 = worst_code[0]
let worst_512 = worst_code[1]
let worst_516 = worst_code[2]
echo "clean_code_508 = $&clean_508"
echo "worst_code_508 = $&worst_508"
echo "clean_code_512 = $&clean_512"
echo "worst_code_512 = $&worst_512"
echo "clean_code_516 = $&clean_516"
echo "worst_code_516 = $&worst_516"
echo "worst_phase = $&worst_phase"
echo "code_shift_lsb = $&shift"
echo "reference_code_error_lsb = $&reference_error"
echo "vdd_ripple_clean_mv = $&ripple_clean"
echo "vdd_ripple_mv = $&ripple_wave"
let residue_expected = 150
.endc
.include $ROOT/benches/residue.inc
.end
