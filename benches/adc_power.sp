PITSA supply and reference power at 2 MS/s
.include $ROOT/blocks/comparator.sp
.include $ROOT/blocks/pitsa_core.sp
.include $ROOT/benches/converter.inc

* SUPPLIES
VDD vdd_source 0 pwl(0 0 20n {vdd})
RDD vdd_source vdd_wire 1
LDD vdd_wire vdd 1n
VREF vref_source 0 pwl(0 0 20n {vref})
RREF vref_source vref_wire 10
LREF vref_wire vref 1n

* RESET AND START
VRST rst_n 0 pwl(0 0 100n 0 101n {vdd})
VSTART start 0 pwl(0 0 20n {vdd})

* INPUT
* A mid-range input, so that the DAC takes a mix of moves up and down
.param vcm = 0.6
.param vin = 0.3
VINP inp_source 0 pwl(0 0 20n {vcm + vin/2})
VINN inn_source 0 pwl(0 0 20n {vcm - vin/2})
RINP inp_source inp 300
RINN inn_source inn 300

* WINDOW
* One whole conversion, from the second SAMPLE rise to the third
.param tfrom = {10.5n + 16.5*tclk}
.param tto = {tfrom + 12*tclk}
.csparam tfrom = {tfrom}
.csparam tto = {tto}
.csparam vdd = {vdd}
.csparam vref = {vref}

.option method=gear reltol=1e-4

.control
save i(VDD) i(VREF) v(code)
tran 0.2n $&tto 0 1n
if length(time) = 0
  quit 1
end

let idd = -99
let iref = -99
meas tran idd avg i(VDD) from=$&tfrom to=$&tto > /dev/null
meas tran iref avg i(VREF) from=$&tfrom to=$&tto > /dev/null
if idd = -99 | iref = -99
  echo "error: supply current not measured"
  quit 1
end

let vdd_power = -idd*vdd*1e6
let vref_power = -iref*vref*1e6
* The controller runs in d_cosim, which draws no supply current. power_uw,
* the row's figure, is printed only once the routed logic runs on the kit's
* cell transistors, so this run gives the analog part alone.
let analog = vdd_power + vref_power
echo "analog_power_uw = $&analog"
echo "vdd_power_uw = $&vdd_power"
echo "vref_power_uw = $&vref_power"
.endc
.end
