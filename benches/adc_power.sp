PITSA supply and reference power at 2 MS/s, controller on the kit's cell transistors
.include $ROOT/blocks/comparator.sp
.include $ROOT/blocks/pitsa_core.sp
.include $ROOT/flow/sar_ctrl_cells.sp

* SUPPLIES
VDD vdd_source 0 pwl(0 0 20n {vdd})
RDD vdd_source vdd_wire 1
LDD vdd_wire vdd 1n
VREF vref_source 0 pwl(0 0 20n {vref})
RREF vref_source vref_wire 10
LREF vref_wire vref 1n

* CLOCK
* 24 MHz from 50 ohm with 1 ns edges into a kit clock buffer
.param tclk = 41.6667n
VCLK clk_source 0 pulse(0 {vdd} 10n 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_source clk_pad 50
XBCLK clk_buf clk_pad vdd 0 sg13g2_buf_2
XWCLK clk_buf 0 cparasitic c=5f

* RESET AND START
* Released between the first two clock edges, so the controller arms on the
* edges at 52 and 94 ns and raises SAMPLE on the falling edge at 115 ns
VRST rst_source 0 pwl(0 0 30n 0 31n {vdd})
RRST rst_source rst_n 50
VSTART start_source 0 pwl(0 0 20n {vdd})
RSTART start_source start 50

* INPUT
* A mid-range input, so that the DAC takes a mix of moves up and down
.param vcm = 0.6
.param vin = 0.3
VINP inp_source 0 pwl(0 0 20n {vcm + vin/2})
VINN inn_source 0 pwl(0 0 20n {vcm - vin/2})
RINP inp_source inp 300
RINN inn_source inn 300

* CONVERTER
XCORE vdd vref 0 inp inn sample cmp_clk cmp_en
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 cmp pitsa_core

* CONTROLLER
* The routed netlist on the kit's cells, with its extracted wire loads. A 0 V
* source in its supply lead reads the controller's share of the VDD current.
XCTRL clk_buf rst_n start cmp sample cmp_clk cmp_en
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+ n9 n8 n7 n6 n5 n4 n3 n2 n1 n0
+ o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 valid vdd_logic 0 sar_ctrl
VLOGIC vdd vdd_logic 0

* OUTPUT LOADS
* DOUT and VALID go to the column logic, about 40 um of route and a flip-flop input
XLO9 o9 0 cparasitic c=8f
XLO8 o8 0 cparasitic c=8f
XLO7 o7 0 cparasitic c=8f
XLO6 o6 0 cparasitic c=8f
XLO5 o5 0 cparasitic c=8f
XLO4 o4 0 cparasitic c=8f
XLO3 o3 0 cparasitic c=8f
XLO2 o2 0 cparasitic c=8f
XLO1 o1 0 cparasitic c=8f
XLO0 o0 0 cparasitic c=8f
XLVALID valid 0 cparasitic c=8f

* WINDOW
* One period of 12 clocks, from a quarter clock after the falling edge of cycle 0
* of the first conversion to the same point of the second. The first conversion
* has no DAC return and no VALID fall at its start, so the window takes the
* return, the switch turn-on and the preamp turn-off at the edge that ends the
* conversion, and the VALID fall one clock later. The preamp wakes on the rising
* edge of cycle 1 inside the window and is off at both of its ends, and every
* event at its edges settles within the 10 ns quarter clock.
.param tsample = {10.5n + 2.5*tclk}
.param tfrom = {tsample + 1.25*tclk}
.param tto = {tfrom + 12*tclk}
.param tcode = {tsample + 12*tclk + 10n}
.param tstop = {tto + 1n}
.csparam tclk = {tclk}
.csparam tcode = {tcode}
.csparam tsample = {tsample}
.csparam tfrom = {tfrom}
.csparam tto = {tto}
.csparam tstop = {tstop}
.csparam vdd = {vdd}
.csparam vref = {vref}
.csparam vin = {vin}

* At the default reltol of 1e-3 the step collapsed on the first clock edges
* after reset (timestep too small at vdd_wire, with trap and with gear). At
* slow_cold it still collapsed at reltol 1e-4 where a clock fall crossed the
* clock buffer's threshold after the step had grown to 250 ps, so the step is
* held to 0.2 ns. At 3e-4 a run takes 35% less time than at 1e-4 and its power
* at tt moved by 0.2%.
.option method=gear reltol=3e-4

.control
save i(VDD) i(VREF) i(VLOGIC) v(sample) v(cmp_clk) v(valid) v(o9) v(o8) v(o7) v(o6) v(o5)
+ v(o4) v(o3) v(o2) v(o1) v(o0)
tran 0.2n $&tstop 0 0.2n
if length(time) = 0
  quit 1
end
let tlast = time[length(time) - 1]
if tlast < tstop - 1p
  echo "error: the transient stopped at $&tlast s"
  quit 1
end

* SAMPLING WINDOW
* The window must open and close at SAMPLE rises, so that it holds exactly
* one conversion of the controller on transistors
let rise_1 = -1
let rise_2 = -1
meas tran rise_1 when v(sample)={vdd/2} rise=1 > /dev/null
meas tran rise_2 when v(sample)={vdd/2} rise=2 > /dev/null
if rise_1 < 0 | rise_2 < 0
  echo "error: SAMPLE did not rise twice"
  quit 1
end
let period_error_ns = 99
let delay_ns = 99
let period_error_ns = 1e9*abs(rise_2 - rise_1 - 12*tclk)
let delay_ns = 1e9*(rise_1 - tsample)
if period_error_ns > 0.5 | delay_ns < 0 | delay_ns > 5
  echo "error: SAMPLE rose at $&rise_1 and $&rise_2 s, outside the window"
  quit 1
end

* CODE
* DOUT is registered on the edge that raises SAMPLE again
let code = 0
let weight = 1
foreach bit o0 o1 o2 o3 o4 o5 o6 o7 o8 o9
  let level = -99
  meas tran level find v($bit) at=$&tcode > /dev/null
  if level < -1
    echo "error: no level on $bit"
    quit 1
  end
  if level > vdd/2
    let code = code + weight
  end
  let weight = 2*weight
end

* POWER
let idd = -99
let iref = -99
let ilogic = -99
meas tran idd avg i(VDD) from=$&tfrom to=$&tto > /dev/null
meas tran iref avg i(VREF) from=$&tfrom to=$&tto > /dev/null
meas tran ilogic avg i(VLOGIC) from=$&tfrom to=$&tto > /dev/null
if idd = -99 | iref = -99 | ilogic = -99
  echo "error: supply current not measured"
  quit 1
end

let vdd_power = -idd*vdd*1e6
let vref_power = -iref*vref*1e6
let logic_power = ilogic*vdd*1e6
let vdd_analog_power = vdd_power - logic_power
let power = vdd_power + vref_power

* Expected code 512 + vin*(967 - 57)/1.7 V, from the designed end codes at
* -0.85 and +0.85 V
let expected = 512 + vin*(967 - 57)/1.7
let reference_error = abs(code - expected)
echo "code = $&code"
echo "reference_code_error_lsb = $&reference_error"
echo "power_uw = $&power"
echo "vdd_power_uw = $&vdd_power"
echo "vref_power_uw = $&vref_power"
echo "logic_power_uw = $&logic_power"
echo "vdd_analog_power_uw = $&vdd_analog_power"
.endc
.end
