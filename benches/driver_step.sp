cdac_driver testbench: bottom-plate settling of one DAC side into its array groups
.include $ROOT/blocks/decap.sp

* SUPPLIES
VVDD vdds 0 {vdd}
RVDD vdds vddl 1
LVDD vddl vdd 1n
VVREF vrefs 0 {vref}
RVREF vrefs vrefl 10
LVREF vrefl vref 1n
XDECAP vdd vref 0 decap

* CODE SOURCES
* The controller bits of one side through 50 ohm and the kit inverters of the
* P side, so D = NOT bit and B = bit. One conversion as the P side sees it
* (1000000000 to 0111001111), its return to the sampling code, the N side's
* sampling code, where all ten plates move at once, and the same conversion as the
* N side sees it. One move a 41.67 ns cycle, every plate in both directions.
VA9 a9s 0 pwl(0 {vdd} 145n {vdd} 146n 0 520n 0 521n {vdd} 561.667n {vdd} 562.667n 0 686.667n 0 687.667n {vdd} 1061.667n {vdd} 1062.667n 0)
RA9 a9s a9 50
XI9 d9 a9 vdd 0 sg13g2_inv_2
VA8 a8s 0 pwl(0 0 145n 0 146n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 686.667n {vdd} 687.667n 0 1061.667n 0 1062.667n {vdd})
RA8 a8s a8 50
XI8 d8 a8 vdd 0 sg13g2_inv_1
VA7 a7s 0 pwl(0 0 186.667n 0 187.667n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 728.333n {vdd} 729.333n 0 1061.667n 0 1062.667n {vdd})
RA7 a7s a7 50
XI7 d7 a7 vdd 0 sg13g2_inv_1
VA6 a6s 0 pwl(0 0 228.333n 0 229.333n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 770n {vdd} 771n 0 1061.667n 0 1062.667n {vdd})
RA6 a6s a6 50
XI6 d6 a6 vdd 0 sg13g2_inv_1
VA5 a5s 0 pwl(0 0 270n 0 271n {vdd} 311.667n {vdd} 312.667n 0 561.667n 0 562.667n {vdd} 811.667n {vdd} 812.667n 0 853.333n 0 854.333n {vdd})
RA5 a5s a5 50
XI5 d5 a5 vdd 0 sg13g2_inv_1
VA4 a4s 0 pwl(0 0 311.667n 0 312.667n {vdd} 353.333n {vdd} 354.333n 0 561.667n 0 562.667n {vdd} 853.333n {vdd} 854.333n 0 895n 0 896n {vdd})
RA4 a4s a4 50
XI4 d4 a4 vdd 0 sg13g2_inv_2
VA3 a3s 0 pwl(0 0 353.333n 0 354.333n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 895n {vdd} 896n 0 1061.667n 0 1062.667n {vdd})
RA3 a3s a3 50
XI3 d3 a3 vdd 0 sg13g2_inv_1
VA2 a2s 0 pwl(0 0 395n 0 396n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 936.667n {vdd} 937.667n 0 1061.667n 0 1062.667n {vdd})
RA2 a2s a2 50
XI2 d2 a2 vdd 0 sg13g2_inv_1
VA1 a1s 0 pwl(0 0 436.667n 0 437.667n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 978.333n {vdd} 979.333n 0 1061.667n 0 1062.667n {vdd})
RA1 a1s a1 50
XI1 d1 a1 vdd 0 sg13g2_inv_1
VA0 a0s 0 pwl(0 0 478.333n 0 479.333n {vdd} 520n {vdd} 521n 0 561.667n 0 562.667n {vdd} 1020n {vdd} 1021n 0 1061.667n 0 1062.667n {vdd})
RA0 a0s a0 50
XI0 d0 a0 vdd 0 sg13g2_inv_1

* DEVICE UNDER TEST
XDUT vref 0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac_driver

* ARRAY GROUPS
* 7 x 7 um units as in cdac_half, bottom plate on B. The top plates sit on VSS
* instead of the floating TOP and XL, so each inverter moves the whole charge of
* its group, the heaviest load it can see.
.subckt units1 plate vss
XU vss plate cap_cmim w=7u l=7u
.ends units1
.subckt units2 plate vss
XA plate vss units1
XB plate vss units1
.ends units2
.subckt units4 plate vss
XA plate vss units2
XB plate vss units2
.ends units4
.subckt units8 plate vss
XA plate vss units4
XB plate vss units4
.ends units8
.subckt units16 plate vss
XA plate vss units8
XB plate vss units8
.ends units16

XG9 b9 0 units16
XG8 b8 0 units8
XG7 b7 0 units4
XG6 b6 0 units2
XG5 b5 0 units1
XG4 b4 0 units16
XG3 b3 0 units8
XG2 b2 0 units4
XG1 b1 0 units2
XG0 b0 0 units1

* ROUTES TO THE ARRAY
* The estimates of pitsa_core, from the driver to the array's edge
XW9 b9 0 cparasitic c=40f
XW8 b8 0 cparasitic c=20f
XW7 b7 0 cparasitic c=10f
XW6 b6 0 cparasitic c=6f
XW5 b5 0 cparasitic c=4f
XW4 b4 0 cparasitic c=40f
XW3 b3 0 cparasitic c=20f
XW2 b2 0 cparasitic c=10f
XW1 b1 0 cparasitic c=6f
XW0 b0 0 cparasitic c=4f

.option method=gear reltol=1e-5

.control
set num_threads=1
save v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(vref) v(vrefs)
tran 0.1n 1108n

* MOVES
* Source edge starts. Settling is counted from the 50% point of the source edge,
* so it holds the kit inverter's delay too. The final value is read 1 ns before
* the next move.
compose edges values 145e-9 186.667e-9 228.333e-9 270e-9 311.667e-9 353.333e-9 395e-9 436.667e-9 478.333e-9 520e-9 561.667e-9 686.667e-9 728.333e-9 770e-9 811.667e-9 853.333e-9 895e-9 936.667e-9 978.333e-9 1020e-9 1061.667e-9
compose ends values 185.667e-9 227.333e-9 269e-9 310.667e-9 352.333e-9 394e-9 435.667e-9 477.333e-9 519e-9 560.667e-9 685.667e-9 727.333e-9 769e-9 810.667e-9 852.333e-9 894e-9 935.667e-9 977.333e-9 1019e-9 1060.667e-9 1102.333e-9
set failed = 0

* BAND
* A plate within VREF/5120 (0.2 mV) of its final value. Both sides' MSB plates off
* by that much move the comparator input by 0.1 LSB, and every other plate
* weighs less.
let vref_level = -1
meas tran vref_level find v(vrefs) at=1n > /dev/null
let band = vref_level/5120

* SETTLING PER MOVE AND PLATE
let settle = 0
let slowest_bit = -1
let moves = 0
let k = 0
while k < length(edges)
  let edge = edges[k]
  let start = edge + 0.5e-9
  let stop = ends[k]
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let before = -10
    let final = -10
    meas tran before find v(b$bit) at=$&edge > /dev/null
    meas tran final find v(b$bit) at=$&stop > /dev/null
    if (before < -5) | (final < -5)
      set failed = 1
    end
    if abs(final - before) > vref_level/2
      let error = abs(v(b$bit) - final)
      let last_out = -1
      meas tran last_out when error=$&band cross=last from=$&start to=$&stop > /dev/null
      if last_out < start
        set failed = 1
      end
      if last_out - start > settle
        let settle = last_out - start
        let slowest_bit = $bit
      end
      let moves = moves + 1
    end
  end
  let k = k + 1
end

* VREF AT THE BLOCK
let vref_low = -1
meas tran vref_low min v(vref) from=140n to=1108n > /dev/null
if (vref_low < 0) | (moves < 50)
  set failed = 1
end

if $failed > 0
  echo "error: a settling measurement failed"
  quit 1
end
let settle_ns = 1e9*settle
let vref_droop_mv = 1e3*(vref_level - vref_low)
echo "settle_ns = $&settle_ns"
echo "slowest_bit = $&slowest_bit"
echo "plate_moves = $&moves"
echo "vref_droop_mv = $&vref_droop_mv"
quit 0
.endc
.end
