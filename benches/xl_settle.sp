* XL reset testbench: settling of XL to its hold rail after SAMPLE rises

* SUPPLIES
VVSS vss 0 0
VDDSRC vdd_src 0 {vdd}
RVDD vdd_src vdd_l 1
LVDD vdd_l vdd 1n

* HOLD RAILS
* The P side holds XL at VSS and the N side at VREF. Each has its own source.
VHOLDP holdp_src 0 0
RHOLDP holdp_src holdp 10
VHOLDN holdn_src 0 {vref}
RHOLDN holdn_src holdn 10

* SAMPLE THROUGH A KIT INVERTER
* SAMPLE rises at about 20 ns and stays high for the 83 ns of tracking.
VCLK clk 0 PULSE({vdd} 0 20n 1n 1n 82n 500n)
RCLK clk clk_in 50
XDRV sample clk_in vdd vss sg13g2_inv_1

* SWITCHES AND LOADS
* Each XL carries an LSB half of about 2.4 pF and starts 0.5 V from its rail.
XRSTP vdd vss holdp sample xlp xl_reset
XCLP xlp vss cap_cmim w=40u l=40u
XRSTN vdd vss holdn sample xln xl_reset
XCLN xln vss cap_cmim w=40u l=40u
.ic v(xlp)=0.5 v(xln)={vref - 0.5}

.option method=gear reltol=1e-4
.save v(sample) v(vdd) v(xlp) v(xln) v(holdp) v(holdn)

.control
set num_threads=1
set failed = 0

* The run ends before SAMPLE falls, so the last crossing of the error band is
* the settling and not the kick at the end of tracking.
tran 0.1n 100n

let half = -1
meas tran half find v(vdd) at=15n > /dev/null
let half = half/2
let t_rise = -1
meas tran t_rise when v(sample)=half rise=1 > /dev/null

* SETTLING
let errp = abs(v(xlp) - v(holdp))
let errn = abs(v(xln) - v(holdn))
let band = 2e-4
let tp = -1
let tn = -1
meas tran tp when errp=band fall=last > /dev/null
meas tran tn when errn=band fall=last > /dev/null
let last = length(time) - 1
if t_rise <= 0 or tp <= t_rise or tn <= t_rise
  echo "error: a crossing was not found"
  set failed = 1
end
if errp[last] >= band or errn[last] >= band
  echo "error: XL has not settled by the end of tracking"
  set failed = 1
end
if $failed > 0
  quit 1
end

* FIGURES
let settle_vss = 1e9*(tp - t_rise)
let settle_vref = 1e9*(tn - t_rise)
let settle = settle_vss
if settle_vref > settle_vss
  let settle = settle_vref
end
echo "settle_ns = $&settle"
echo "settle_vss_ns = $&settle_vss"
echo "settle_vref_ns = $&settle_vref"
quit 0
.endc
.end
