decap testbench: capacitance, series resistance and gate current of each supply

* SUPPLIES
* Source resistances as at the level above (VDD 1 ohm, VREF 10 ohm). The AC drive
* is switched from one supply to the other between the two runs.
VDDSRC vddsrc 0 dc {vdd} ac 1
RDD vddsrc vddin 1
VPRBD vddin vdd 0
VREFSRC vrefsrc 0 dc {vref} ac 0
RREF vrefsrc vrefin 10
VPRBR vrefin vref 0

* DEVICE UNDER TEST
XDUT vdd vref 0 decap

.control
set num_threads=1

* GATE CURRENT
op
let ileak_vdd_ua = 1e6*i(vprbd)
let ileak_vref_ua = 1e6*i(vprbr)
set ileak_vdd_ua = "$&ileak_vdd_ua"
set ileak_vref_ua = "$&ileak_vref_ua"

* VDD
* C from the imaginary part at 1 MHz. The series resistance is read at 100 MHz,
* because at 1 MHz the gate conductance alone puts 6 to 27 ohm into the real part
* of VDD. Neither the model nor the extraction carries series resistance, so it
* reads in milliohms.
ac dec 20 1e5 1e9
let zdd = v(vdd)/i(vprbd)
let cdd = -1/(2*pi*frequency*imag(zdd))
let rdd = real(zdd)
let cvdd = -1
let esrvdd = -1e9
meas ac cvdd find cdd at=1e6 > /dev/null
meas ac esrvdd find rdd at=1e8 > /dev/null
let cvdd_pf = 1e12*cvdd
set cvdd_pf = "$&cvdd_pf"
set esr_vdd_ohm = "$&esrvdd"

* VREF
alter @vddsrc[acmag] = 0
alter @vrefsrc[acmag] = 1
ac dec 20 1e5 1e9
let zref = v(vref)/i(vprbr)
let cref = -1/(2*pi*frequency*imag(zref))
let rref = real(zref)
let cvref = -1
let esrvref = -1e9
meas ac cvref find cref at=1e6 > /dev/null
meas ac esrvref find rref at=1e8 > /dev/null
let cvref_pf = 1e12*cvref
set cvref_pf = "$&cvref_pf"
set esr_vref_ohm = "$&esrvref"

* CHECK AND PRINT
if $cvdd_pf <= 0 or $cvref_pf <= 0 or $esr_vdd_ohm < -1e8 or $esr_vref_ohm < -1e8
  echo "error: ac measurement failed"
  quit 1
end
set cmin_pf = $cvdd_pf
if $cvref_pf < $cvdd_pf
  set cmin_pf = $cvref_pf
end
echo "cvdd_pf = $cvdd_pf"
echo "cvref_pf = $cvref_pf"
echo "cmin_pf = $cmin_pf"
echo "esr_vdd_ohm = $esr_vdd_ohm"
echo "esr_vref_ohm = $esr_vref_ohm"
echo "ileak_vdd_ua = $ileak_vdd_ua"
echo "ileak_vref_ua = $ileak_vref_ua"
quit 0
.endc
.end
