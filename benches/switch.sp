* sampling switch testbench: on-resistance over the input range
.include $ROOT/blocks/decap.sp

* SUPPLIES
* Both rails ramp from 0 V, so the boost capacitor starts empty.
VVSS vss 0 0
VDDSRC vdd_src 0 PWL(0 0 10n {vdd})
RVDD vdd_src vdd_l 1
LVDD vdd_l vdd 1n
VREFSRC vref_src 0 PWL(0 0 10n {vref})
RVREF vref_src vref_l 10
LVREF vref_l vref 1n
XDECAP vdd vref vss decap

* SAMPLE
* High for two 24 MHz clocks in every 500 ns, as in a conversion
VCLK clk 0 PULSE(0 {vdd} 52n 1n 1n 82n 500n)
RCLK clk clk_in 50
XBUF sample clk_in vdd vss sg13g2_buf_4

* INPUT AND PROBE
* The probe pulls about 130 uA through the closed switch, so Ron is the drop across
* it over the probe current. The probe sits 0.2 V from the source towards mid-scale,
* and the source is offset by 0.05 V so that the switch is centred on 0.15, 0.3,
* 0.45, 0.6, 0.75, 0.9 and 1.05 V in turn. Levels change in the middle of each hold.
VLEVEL level 0 PWL(0n 0 10n 0.1 352n 0.1 353n 0.25 852n 0.25 853n 0.4 1352n 0.4 1353n 0.55 1852n 0.55 1853n 0.8 2352n 0.8 2353n 0.95 2852n 0.95 2853n 1.1)
RLEVEL level in 300
VPROBE probe 0 PWL(0n 0 10n 0.3 352n 0.3 353n 0.45 852n 0.45 853n 0.6 1352n 0.6 1353n 0.75 1852n 0.75 1853n 0.6 2352n 0.6 2353n 0.75 2852n 0.75 2853n 0.9)
RPROBE probe top 1k

* SWITCH AND LOADS
* TOP and CROSS each carry a DAC array of about 2.4 pF. CROSS stands for the other
* side's TOP, held at mid-scale. 1 Gohm gives it a DC path, which the operating point
* needs, and leaves it floating over the run. The isolated p-wells and the boost n-well
* get the junction capacitance that the converter's netlist carries, because the
* extraction has none.
XSW vdd vref vss sample in top cross body bottom boost bootstrap_sw
XCTOP top vss cap_cmim w=40u l=40u
VCROSS cross_level 0 0.6
RCROSS cross_level cross 1G
XCCROSS cross vss cap_cmim w=40u l=40u
XWELLBODY body vdd cparasitic c=60f
XWELLBOTTOM bottom vdd cparasitic c=92f
XWELLBOOST boost vss cparasitic c=10f

.option method=gear reltol=1e-4
.save v(top) v(in) v(probe) v(sample)

.control
set num_threads=1
tran 1n 3200n

* SAMPLE WINDOWS
* SAMPLE rises at t0 and falls 83 ns later. Ron is read over the last 5 ns of tracking.
let ron = vector(7) * 0 - 1000
let k = 0
while k < 7
  let t0 = 52e-9 + 500e-9 * k
  let on = (time ge t0 + 76e-9) * (time le t0 + 81e-9)
  if mean(on) > 0
    let drop = mean((v(top) - v(in)) * on) / mean(on)
    let iprobe = mean((v(probe) - v(top)) * on) / mean(on) / 1000
    if abs(iprobe) > 50e-6
      let ron[k] = drop / iprobe
    end
  end
  let k = k + 1
end

* FIGURES
* A window that could not be read leaves -1000 behind, so the deck stops instead.
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
if ron_min > 0
  let flatness = 100 * (ron_max / ron_min - 1)
  echo "ron_max_ohm = $&ron_max"
  echo "ron_min_ohm = $&ron_min"
  echo "ron_flatness_pct = $&flatness"
else
  echo "switch bench: the on-resistance could not be measured"
  quit 1
end
.endc
.end
