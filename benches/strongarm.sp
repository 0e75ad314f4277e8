* strongarm latch testbench: resolve time for 1 mV at the latch inputs

.param tclk=41.667n
.param tfirst=30n

* SUPPLY
* A 1 ohm source, as the converter's supply pin
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* CLOCK THROUGH A KIT BUFFER
VCLK clksrc 0 dc 0 pulse(0 {vdd} {tfirst-0.5n} 1n 1n {tclk/2-1n} {tclk})
RCLK clksrc clkin 50
XBCLK clk clkin vdd 0 sg13g2_buf_2
XWCLK clk 0 cparasitic c=5f

* INPUTS
* Each input is fed as from a preamp output: its rppd load, its 20 fF band limit and
* 30 um of wire. The preamp's output common mode is 0.575 V at fast_hot, 0.623 V at tt
* and 0.676 V at slow_cold, so both ends are run at every corner.
* The difference is -1 mV at the first edge, which only flushes the start-up state,
* then +1 mV at the second edge and -1 mV at the third, switched in the low phases.
VCM cm 0 0.575
VDIFP srcp cm dc 0 pulse(-0.5m 0.5m {tfirst+tclk/2+5n} 1n 1n {tclk} {2*tclk})
VDIFN srcn cm dc 0 pulse(0.5m -0.5m {tfirst+tclk/2+5n} 1n 1n {tclk} {2*tclk})
XRP srcp inp 0 rppd w=0.5u l=43u b=0
XRN srcn inn 0 rppd w=0.5u l=43u b=0
XCBP inp 0 cap_cmim w=3.6u l=3.6u
XCBN inn 0 cap_cmim w=3.6u l=3.6u
XWP inp 0 cparasitic c=5f
XWN inn 0 cparasitic c=5f

* DEVICE UNDER TEST AND ITS LOAD
XDUT vdd 0 clk inp inn q qb strongarm
XBQ qbuf q vdd 0 sg13g2_buf_1
XWQ q 0 cparasitic c=3f

.option method=gear reltol=1e-4

.control
* Results are kept in shell variables because every analysis opens a new plot
set num_threads=1
set failed = 0
set worst = -1
set tclk = 41.667e-9                 ; same as tclk above
set tfirst = 30e-9                   ; same as tfirst above
let half = 0.5*@vsup[dc]
set half = "$&half"
let tedge2 = $tfirst + $tclk - 2e-9
let tedge3 = $tfirst + 2*$tclk - 2e-9
set tedge2 = "$&tedge2"
set tedge3 = "$&tedge3"
save v(clk) v(q)

* ONE RUN AT EACH END OF THE COMMON MODE
foreach common 0.575 0.676
  alter vcm dc = $common
  tran 0.1n 140n
  let qlow = -1
  let qhigh = -1
  let tclk2 = -1
  let tclk3 = -1
  let tqrise = -1
  let tqfall = -1
  meas tran qlow find v(q) at=$tedge2 > /dev/null
  meas tran qhigh find v(q) at=$tedge3 > /dev/null
  meas tran tclk2 when v(clk)=$half rise=1 td=$tedge2 > /dev/null
  meas tran tclk3 when v(clk)=$half rise=1 td=$tedge3 > /dev/null
  meas tran tqrise when v(q)=$half rise=1 td=$tedge2 > /dev/null
  meas tran tqfall when v(q)=$half fall=1 td=$tedge3 > /dev/null

  * The flush must leave Q low and the second decision must leave it high
  if qlow < -0.5 or qlow > $half or qhigh < $half
    echo "error: Q did not follow the flush and the second decision at $common V"
    set failed = 1
  end
  if tclk2 < 0 or tclk3 < 0 or tqrise < 0 or tqfall < 0
    echo "error: the latch did not resolve 1 mV at $common V"
    set failed = 1
  end
  let trise = tqrise - tclk2
  let tfall = tqfall - tclk3
  if trise <= 0 or trise > $tclk/2 or tfall <= 0 or tfall > $tclk/2
    echo "error: a decision fell outside its clock phase at $common V"
    set failed = 1
  end
  let slower = trise
  if tfall > trise
    let slower = tfall
  end
  if slower > $worst
    set worst = "$&slower"
  end
  destroy
end

* CHECK AND PRINT
if $failed > 0 or $worst <= 0
  echo "error: a measurement failed"
  quit 1
end
let resolve_ns = 1e9*$worst
echo "resolve_ns = $&resolve_ns"
quit 0
.endc
.end
