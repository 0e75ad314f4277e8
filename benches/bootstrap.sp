* bootstrap switch and XL reset testbench
.include $ROOT/blocks/cdac_half.sp

* SUPPLIES
* Both rails ramp from 0 V, so the boost capacitor starts empty and the first pulse
* comes one clock after the ramp.
VVSS vss 0 0
VDDSRC vdd_src 0 PWL(0 0 10n {vdd})
RVDD vdd_src vdd_l 1
LVDD vdd_l vdd 1n
XDECAP vdd vrefc vss decap
VREFSRC vref_src 0 PWL(0 0 10n {vref})
RVREF vref_src vref_l 10
LVREF vref_l vrefc 1n

* SAMPLE
VCLK clk 0 PULSE(0 {vdd} 52n 1n 1n 82n 500n)
RCLK clk clk_in 50
XBUF sample clk_in vdd vss sg13g2_buf_4

* RON PROBE SIDE (N)
* The probe pulls a steady 140 uA through the closed switch, so Ron is the drop across
* it over the probe current. The probe sits 0.2 V from the source towards mid-scale,
* and the source is offset by 0.05 V so that the switch is centred on each level.
* For the last two samples this side is the hold side's partner in a differential
* input: it takes the complementary level (1.025 V against 0.175 V and back), with the
* probe at the same level so that no probe current flows.
VLEVEL level 0 PWL(0n 0 10n 0.1 352n 0.1 353n 0.25 852n 0.25 853n 0.4 1352n 0.4 1353n 0.65 1852n 0.65 1853n 0.8 2352n 0.8 2353n 0.95 2852n 0.95 2853n 1.1 3352n 1.1 3353n 0.175 3852n 0.175 3853n 1.025)
RLEVEL level inr 300
VPROBE probe 0 PWL(0n 0 10n 0.3 352n 0.3 353n 0.45 852n 0.45 853n 0.6 1352n 0.6 1353n 0.45 1852n 0.45 1853n 0.6 2352n 0.6 2353n 0.75 2852n 0.75 2853n 0.9 3352n 0.9 3353n 0.175 3852n 0.175 3853n 1.025)
RPROBE probe topr 1k
XSWR vdd vrefc vss sample inr topr tops bodyr bottomr boostr bootstrap_sw
XWELLR bodyr vdd cparasitic c=60f
XWELLBR bottomr vdd cparasitic c=92f
XWELLNR boostr vss cparasitic c=10f
XDACN topr xln vss vrefc vrefc vrefc vrefc bln bln bln bln bln vss cdac_half
XRSTN vdd vss vrefc sample xln xl_reset

* HOLD SIDE (P)
VHOLD hold 0 PWL(0n 0 10n 0.6 352n 0.6 353n 1.05 852n 1.05 853n 0.15 1352n 0.15 1353n 0.6 1852n 0.6 1853n 1.05 2352n 1.05 2353n 0.15 2852n 0.15 2853n 0.6 3352n 0.6 3353n 1.025 3852n 1.025 3853n 0.175)
RHOLD hold ins 300
XSWS vdd vrefc vss sample ins tops topr bodys bottoms boosts bootstrap_sw
XWELLS bodys vdd cparasitic c=60f
XWELLBS bottoms vdd cparasitic c=92f
XWELLNS boosts vss cparasitic c=10f
XDACP tops xlp bm4 bm30 bm30 bm30 bm30 blp blp blp blp blp vss cdac_half
XRSTP vdd vss vss sample xlp xl_reset

* PLATE DRIVERS
* TOP of the hold side is moved to about 0.13 V and 1.07 V while the switch is off, and
* both XL nodes swing across their range as in a conversion. The last two samples, at the
* input ends of a full-scale input (0.175 V and 1.025 V), keep the plates in the sampling
* code, so the step on TOP at hold entry is the switch's own.
VDRM4 drive_m4 0 PWL(0n 0 172n 0 173n {vdd} 272n {vdd} 273n 0 672n 0 673n {vdd} 772n {vdd} 773n 0 1672n 0 1673n {vdd} 1772n {vdd} 1773n 0 2172n 0 2173n {vdd} 2272n {vdd} 2273n 0 3172n 0 3173n {vdd} 3272n {vdd} 3273n 0)
VDRM30 drive_m30 0 PWL(0n {vdd} 312n {vdd} 313n 0 452n 0 453n {vdd} 1312n {vdd} 1313n 0 1452n 0 1453n {vdd} 1812n {vdd} 1813n 0 1952n 0 1953n {vdd} 2812n {vdd} 2813n 0 2952n 0 2953n {vdd} 3312n {vdd} 3313n 0 3452n 0 3453n {vdd})
VDRLP drive_lp 0 PWL(0n {vdd} 202n {vdd} 203n 0 432n 0 433n {vdd} 702n {vdd} 703n 0 932n 0 933n {vdd} 1202n {vdd} 1203n 0 1432n 0 1433n {vdd} 1702n {vdd} 1703n 0 1932n 0 1933n {vdd} 2202n {vdd} 2203n 0 2432n 0 2433n {vdd} 2702n {vdd} 2703n 0 2932n 0 2933n {vdd} 3202n {vdd} 3203n 0 3432n 0 3433n {vdd})
VDRLN drive_ln 0 PWL(0n 0 202n 0 203n {vdd} 432n {vdd} 433n 0 702n 0 703n {vdd} 932n {vdd} 933n 0 1202n 0 1203n {vdd} 1432n {vdd} 1433n 0 1702n 0 1703n {vdd} 1932n {vdd} 1933n 0 2202n 0 2203n {vdd} 2432n {vdd} 2433n 0 2702n 0 2703n {vdd} 2932n {vdd} 2933n 0 3202n 0 3203n {vdd} 3432n {vdd} 3433n 0)
RDRM4 drive_m4 in_m4 50
RDRM30 drive_m30 in_m30 50
RDRLP drive_lp in_lp 50
RDRLN drive_ln in_ln 50
XDRM4 bm4 in_m4 vrefc vss sg13g2_inv_4
XDRM30 bm30 in_m30 vrefc vss sg13g2_inv_4
XDRLP blp in_lp vrefc vss sg13g2_inv_4
XDRLN bln in_ln vrefc vss sg13g2_inv_4

* WAKE SIDE (W)
* A standby with the reference off: VDD has been up for long, SAMPLE is held low, the
* CTRL, gate and boost nodes start at 0 V, and VREF steps up through its own source
* impedance and decap at 200 ns. VDD has its own source here, because a VDD ramp kicks
* CTRL up through SAMPLE_B and hides the case. The gate must stay on the bottom plate
* for the whole microsecond after the step.
VDDW vddw_src 0 {vdd}
RVDDW vddw_src vddw_l 1
LVDDW vddw_l vddw 1n
VREFW vrefw_src 0 PWL(0 0 200n 0 201n {vref})
RVREFW vrefw_src vrefw_l 10
LVREFW vrefw_l vrefw 1n
XDECAPW vddw vrefw vss decap
VSAMPLEW samplew_src 0 0
RSAMPLEW samplew_src samplew_in 50
XBUFW samplew samplew_in vddw vss sg13g2_buf_4
VINW inw_src 0 0.6
RINW inw_src inw 300
XSWW vddw vrefw vss samplew inw topw topw bodyw bottomw boostw bootstrap_sw  ; its own TOP stands in for the partner at CROSS
XWELLW bodyw vddw cparasitic c=60f
XWELLBW bottomw vddw cparasitic c=92f
XWELLNW boostw vss cparasitic c=10f
XDACW topw xlw vss vrefw vrefw vrefw vrefw vss vss vss vss vss vss cdac_half
XRSTW vddw vss vss samplew xlw xl_reset
.ic v(xsww.ctrl)=0 v(xsww.gate)=0 v(boostw)=0 v(bottomw)=0

.option method=gear reltol=1e-4
.save v(vdd) v(vss) v(vrefc) v(sample) v(inr) v(topr) v(probe) v(hold) v(ins) v(tops) v(xln) v(xlp)
.save v(xswr.sample_b) v(xswr.release) v(xswr.gate) v(boostr) v(bottomr) v(bodyr) v(xswr.ctrl) v(xswr.ctrl_stack)
.save v(xsws.sample_b) v(xsws.release) v(xsws.gate) v(boosts) v(bottoms) v(bodys) v(xsws.ctrl) v(xsws.ctrl_stack)
.save v(xrstn.sample_b) v(xrstp.sample_b) v(xrstn.stack) v(xrstp.stack)
.save v(xswr.gate_stack) v(xsws.gate_stack) v(vrefw) v(inw) v(inw_src) v(topw)
.save v(xsww.gate) v(bottomw) v(boostw) v(xsww.ctrl)

.control
tran 1n 4160n

* SAMPLE WINDOWS
let ron = vector(7) * 0 - 1000
let boost = vector(7) * 0 - 1000
let droop = vector(7) * 0 - 1000
let xlerr = vector(7) * 0 - 1000
let k = 0
while k < 7
  let t0 = 52e-9 + 500e-9 * k
  let on = (time ge t0 + 76e-9) * (time le t0 + 81e-9)
  let drop = mean((v(topr) - v(inr)) * on) / mean(on)
  let iprobe = mean((v(probe) - v(topr)) * on) / mean(on) / 1000
  let ron[k] = drop / iprobe
  let boost[k] = mean((v(xswr.gate) - v(inr)) * on) / mean(on)
  let errp = mean(v(xlp) * on) / mean(on)
  let errn = mean((v(xln) - v(vrefc)) * on) / mean(on)
  let xlerr[k] = 500 * (abs(errp) + abs(errn) + abs(abs(errp) - abs(errn)))
  let early = (time ge t0 + 98e-9) * (time le t0 + 102e-9)
  let late = (time ge t0 + 478e-9) * (time le t0 + 482e-9)
  let droop[k] = 1000 * abs(mean(v(tops) * late) / mean(late) - mean(v(tops) * early) / mean(early))
  let k = k + 1
end
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let flatness = 100 * (ron_max / ron_min - 1)
let boost_first = boost[0]
let boost_last = boost[6]
let droop_max = vecmax(droop)
let xlerr_max = vecmax(xlerr)

* HOLD ENTRY
* SAMPLE falls about 83 ns after t0. The input level is read at the end of tracking, TOP
* from 8 to 10 ns after the edge, and the source current is integrated over 5 ns.
let pedestal = vector(2) * 0 - 1000
let dip = vector(2) * 0 - 1000
let charge = vector(2) * 0 - 1000
let ihold = (v(hold) - v(ins)) / 300
let settle = (time ge 20e-9) * (time le 50e-9)
let half = 0.5 * mean(v(vdd) * settle) / mean(settle)
let j = 0
while j < 2
  let t0 = 52e-9 + 500e-9 * (7 + j)
  let after = t0 + 40e-9
  let tfall = -1
  meas tran tfall when v(sample)=$&half fall=1 td=$&after > /dev/null
  let tend = tfall + 5e-9
  let track = (time ge t0 + 76e-9) * (time le t0 + 81e-9)
  let held = (time ge tfall + 8e-9) * (time le tfall + 10e-9)
  let edge = (time ge tfall) * (time le tend)
  if (tfall > t0) & (mean(track) > 0) & (mean(held) > 0) & (mean(edge) > 0)
    let level = mean(v(ins) * track) / mean(track)
    let pedestal[j] = 1000 * (mean(v(tops) * held) / mean(held) - level)
    let dip[j] = 1000 * (level - vecmin(v(ins) * edge + 10 * (1 - edge)))
    let qhold = -1
    meas tran qhold integ ihold from=$&tfall to=$&tend > /dev/null
    if qhold > -1
      let charge[j] = 1e15 * abs(qhold)
    end
  end
  let j = j + 1
end
let pedestal_high = pedestal[0]
let pedestal_low = pedestal[1]
let pedestal_diff = abs(pedestal_high - pedestal_low)
let dip_max = vecmax(dip)
let charge_max = vecmax(charge)

* WAKE
* From 500 ns after the VREF step to the end of the microsecond
let woke = (time ge 700e-9) * (time le 1200e-9)
let wake_gate = -1000
let wake_in = -1000
if mean(woke) > 0
  let wake_gate = 1000 * vecmax(abs(v(xsww.gate) - v(bottomw)) * woke)
  let wake_in = 1e6 * mean((v(inw_src) - v(inw)) / 300 * woke) / mean(woke)
end

* DEVICE TERMINALS
* Each group of four is one MOS as D G S B. The largest spread among the four nodes over
* the run is the worst voltage between any two of its terminals.
* Every MOS of both switches and both resets is listed; the MIM capacitors are not.
let vterm = -1
let slot = 0
foreach node
+ xswr.sample_b sample vss vss  xswr.sample_b sample vdd vdd
+ xswr.release sample vss vss  xswr.release sample vdd vdd
+ topr xswr.gate inr bodyr  bodyr xswr.gate inr bodyr  bodyr xswr.release bottomr bottomr
+ boostr xswr.gate vrefc boostr  bottomr xswr.release vss vss
+ inr xswr.gate bottomr bodyr  inr sample bottomr vss
+ xswr.gate xswr.ctrl boostr boostr  xswr.gate xswr.ctrl bottomr bottomr
+ xswr.ctrl xswr.gate bottomr bottomr  xswr.ctrl xswr.gate boostr boostr
+ xswr.ctrl vdd xswr.ctrl_stack bottomr  xswr.ctrl_stack sample bottomr bottomr
+ xswr.gate vdd xswr.gate_stack bottomr  xswr.gate_stack xswr.release bottomr bottomr
+ xsws.sample_b sample vss vss  xsws.sample_b sample vdd vdd
+ xsws.release sample vss vss  xsws.release sample vdd vdd
+ tops xsws.gate ins bodys  bodys xsws.gate ins bodys  bodys xsws.release bottoms bottoms
+ boosts xsws.gate vrefc boosts  bottoms xsws.release vss vss
+ ins xsws.gate bottoms bodys  ins sample bottoms vss
+ xsws.gate xsws.ctrl boosts boosts  xsws.gate xsws.ctrl bottoms bottoms
+ xsws.ctrl xsws.gate bottoms bottoms  xsws.ctrl xsws.gate boosts boosts
+ xsws.ctrl vdd xsws.ctrl_stack bottoms  xsws.ctrl_stack sample bottoms bottoms
+ xsws.gate vdd xsws.gate_stack bottoms  xsws.gate_stack xsws.release bottoms bottoms
+ xrstn.sample_b sample vss vss  xrstn.sample_b sample vdd vdd
+ xln sample xrstn.stack vss  xrstn.stack sample vrefc vss  xln xrstn.sample_b vrefc vdd
+ xrstp.sample_b sample vss vss  xrstp.sample_b sample vdd vdd
+ xlp sample xrstp.stack vss  xrstp.stack sample vss vss  xlp xrstp.sample_b vss vdd
  let slot = slot + 1
  let points = 0
  let points = length(v($node))
  if points < 100
    echo "bootstrap bench: no waveform for $node"
    quit 1
  end
  if slot = 1
    let high = v($node)
    let low = v($node)
  else
    let high = (high + v($node) + abs(high - v($node))) / 2
    let low = (low + v($node) - abs(low - v($node))) / 2
  end
  if slot = 4
    let spread = vecmax(high - low)
    if spread > vterm
      let vterm = spread
    end
    let slot = 0
  end
end

* FIGURES
* A measurement that failed leaves -1000 or a NaN behind, so the deck stops instead.
if (vecmin(ron) > -100) & (vecmin(boost) > -100) & (vecmin(droop) > -100) & (vecmin(xlerr) > -100) & (vterm > 0) & (ron_min > 0) & (vecmin(pedestal) > -100) & (vecmin(dip) > -100) & (vecmin(charge) > -100) & (wake_gate > -100) & (wake_in > -1000)
  echo "ron_max_ohm = $&ron_max"
  echo "ron_min_ohm = $&ron_min"
  echo "ron_flatness_pct = $&flatness"
  echo "vterm_max_v = $&vterm"
  echo "boost_first_v = $&boost_first"
  echo "boost_last_v = $&boost_last"
  echo "hold_droop_mv = $&droop_max"
  echo "xl_error_mv = $&xlerr_max"
  echo "pedestal_low_mv = $&pedestal_low"
  echo "pedestal_high_mv = $&pedestal_high"
  echo "pedestal_diff_mv = $&pedestal_diff"
  echo "in_dip_mv = $&dip_max"
  echo "hold_charge_fc = $&charge_max"
  echo "wake_gate_mv = $&wake_gate"
  echo "wake_in_ua = $&wake_in"
else
  echo "bootstrap bench: a figure could not be measured"
  quit 1
end
.endc
.end
