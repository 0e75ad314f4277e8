cdac_driver settling and VREF droop on one DAC side

* SUPPLIES
VVDD VDDS 0 {vdd}
RVDD VDDS VDDL 1
LVDD VDDL VDD 1n
VVREF VREFS 0 {vref}
RVREF VREFS VREFL 10
LVREF VREFL VREF 1n
XDECAP VDD VREF 0 decap

* CODE SOURCES
* One conversion as the P side sees it (1000000000 to 0111001111), then the same
* conversion as the N side sees it, one DAC move a 41.67 ns cycle. The codes hold
* the MSB move in both directions, the BM0 to BL4 move across the halves and the
* BL4 to BL3 move within the LSB half. Each source is the controller bit, so the
* kit inverter gives D = NOT bit. The sources and the two compose lines below
* are written by driver_sources.py.
VA9 A9S 0 pwl(0 {vdd} 145n {vdd} 146n 0 520n 0 521n {vdd} 561.667n {vdd} 562.667n 0 686.667n 0 687.667n {vdd} 1061.667n {vdd} 1062.667n 0)
RA9 A9S A9 50
XI9 D9 A9 VDD 0 sg13g2_inv_1
VA8 A8S 0 pwl(0 0 145n 0 146n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 686.667n {vdd} 687.667n 0 1061.667n 0 1062.667n {vdd})
RA8 A8S A8 50
XI8 D8 A8 VDD 0 sg13g2_inv_1
VA7 A7S 0 pwl(0 0 186.667n 0 187.667n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 728.333n {vdd} 729.333n 0 1061.667n 0 1062.667n {vdd})
RA7 A7S A7 50
XI7 D7 A7 VDD 0 sg13g2_inv_1
VA6 A6S 0 pwl(0 0 228.333n 0 229.333n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 770n {vdd} 771n 0 1061.667n 0 1062.667n {vdd})
RA6 A6S A6 50
XI6 D6 A6 VDD 0 sg13g2_inv_1
VA5 A5S 0 pwl(0 0 270n 0 271n {vdd} 311.667n {vdd} 312.667n 0 561.667n 0 562.667n {vdd} 811.667n {vdd} 812.667n 0 853.333n 0 854.333n {vdd})
RA5 A5S A5 50
XI5 D5 A5 VDD 0 sg13g2_inv_1
VA4 A4S 0 pwl(0 0 311.667n 0 312.667n {vdd} 353.333n {vdd} 354.333n 0 561.667n 0 562.667n {vdd} 853.333n {vdd} 854.333n 0 895n 0 896n {vdd})
RA4 A4S A4 50
XI4 D4 A4 VDD 0 sg13g2_inv_1
VA3 A3S 0 pwl(0 0 353.333n 0 354.333n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 895n {vdd} 896n 0 1061.667n 0 1062.667n {vdd})
RA3 A3S A3 50
XI3 D3 A3 VDD 0 sg13g2_inv_1
VA2 A2S 0 pwl(0 0 395n 0 396n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 936.667n {vdd} 937.667n 0 1061.667n 0 1062.667n {vdd})
RA2 A2S A2 50
XI2 D2 A2 VDD 0 sg13g2_inv_1
VA1 A1S 0 pwl(0 0 436.667n 0 437.667n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 978.333n {vdd} 979.333n 0 1061.667n 0 1062.667n {vdd})
RA1 A1S A1 50
XI1 D1 A1 VDD 0 sg13g2_inv_1
VA0 A0S 0 pwl(0 0 478.333n 0 479.333n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 1020n {vdd} 1021n 0 1061.667n 0 1062.667n {vdd})
RA0 A0S A0 50
XI0 D0 A0 VDD 0 sg13g2_inv_1

* DUT
XDRV VREF 0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 cdac_driver
XDAC TOP XL B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 0 cdac_half

* BOTTOM-PLATE WIRING ESTIMATE
XW9 B9 0 cparasitic c=40f
XW8 B8 0 cparasitic c=20f
XW7 B7 0 cparasitic c=10f
XW6 B6 0 cparasitic c=6f
XW5 B5 0 cparasitic c=4f
XW4 B4 0 cparasitic c=40f
XW3 B3 0 cparasitic c=20f
XW2 B2 0 cparasitic c=10f
XW1 B1 0 cparasitic c=6f
XW0 B0 0 cparasitic c=4f

* TOP and XL float as after the hold. Their start is set by .ic (no resistor), so
* charge on them is conserved exactly over the run.
.ic v(TOP)=0.6 v(XL)=0
.option method=gear reltol=1e-4

.control
save v(TOP) v(VREF) i(VVREF)
tran 0.1n 1108n

* MOVES: edge start and code after the move
* Time is counted from the 50% point of the source edge, so it includes the kit
* inverter. The final value is taken 1 ns before the next move. The return to the
* sampling code is left out, because the input drives TOP at that time.
compose edges values 1.4500e-07 1.8667e-07 2.2833e-07 2.7000e-07 3.1167e-07 3.5333e-07 3.9500e-07 4.3667e-07 4.7833e-07 6.8667e-07 7.2833e-07 7.7000e-07 8.1167e-07 8.5333e-07 8.9500e-07 9.3667e-07 9.7833e-07 1.0200e-06
compose codes values 256 384 448 480 464 456 460 462 463 767 639 575 543 559 567 563 561 560
let period = 1e-6/24
let failed = 0

* LSB ON TOP, from the first move (code 512 to 256)
let top_before = -1
let top_after = -1
let vref_quiet = -1
meas tran top_before find v(TOP) at=144n > /dev/null
meas tran top_after find v(TOP) at=185n > /dev/null
let vref_low = -1
meas tran vref_quiet avg v(VREF) from=5n to=19n > /dev/null
meas tran vref_low min v(VREF) from=20n to=1108n > /dev/null
let band = (top_before - top_after)/256/4
if (top_before < 0) | (top_after < 0) | (vref_quiet < 0) | (vref_low < 0)
  let failed = 1
end

* SETTLING AND DROOP PER MOVE
let settle = 0
let droop_lsb = 0
let k = 0
while k < length(edges)
  let start = edges[k] + 0.5e-9
  let stop = edges[k] + period - 1e-9
  let at15 = start + 15e-9
  let top_final = -1
  let last_out = -1
  let vref_at15 = -1
  meas tran top_final find v(TOP) at=$&stop > /dev/null
  let error = abs(v(TOP) - top_final)
  meas tran last_out when error=$&band cross=last from=$&start to=$&stop > /dev/null
  meas tran vref_at15 find v(VREF) at=$&at15 > /dev/null
  if (top_final < 0) | (last_out < 0) | (vref_at15 < 0)
    let failed = 1
  end
  if last_out - start > settle
    let settle = last_out - start
  end
  let droop = abs(vref_quiet - vref_at15)*codes[k]/vref_quiet
  if droop > droop_lsb
    let droop_lsb = droop
  end
  let k = k + 1
end

* VREF CURRENT per conversion, less the idle (decap gate) current
let idle = 1
let conv_p = 1
let conv_n = 1
meas tran idle avg i(VVREF) from=5n to=19n > /dev/null
meas tran conv_p avg i(VVREF) from=40.833n to=540.833n > /dev/null
meas tran conv_n avg i(VVREF) from=582.5n to=1082.5n > /dev/null
if (idle > 0) | (conv_p > 0) | (conv_n > 0)
  let failed = 1
end
let conv = conv_p
if conv_n < conv_p
  let conv = conv_n
end

if failed
  echo ERROR: a settling, droop or current measure failed
  quit 1
end
let settle_ns = settle*1e9
let vref_error_lsb = droop_lsb
let driver_current_ua = (idle - conv)*1e6
let vref_droop_peak_mv = (vref_quiet - vref_low)*1e3
let vref_idle_ua = -idle*1e6
print settle_ns vref_error_lsb vref_droop_peak_mv driver_current_ua vref_idle_ua
.endc
.end
