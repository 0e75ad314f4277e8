loaded DAC array testbench: DAC capacitance, top-plate parasitic and its terms, Cu, Ca, C_pL and chi
.include $ROOT/blocks/comparator.sp
.include $ROOT/blocks/pitsa_core.sp

* SUPPLIES AND CONTROLS
* Every copy is in its hold state. SAMPLE is low, the preamp is enabled and the
* latch sits in precharge.
VSUPPLY vsupply 0 {vdd}
RSUPPLY vsupply vddl 1
LSUPPLY vddl vdd 1n
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vrefl 10
LREF vrefl vref 1n
VSAMPLE samplesrc 0 0
RSAMPLE samplesrc sample 50
VEN ensrc 0 {vdd}
REN ensrc en 50
VCLK clksrc 0 0
RCLK clksrc clk 50
VIN insrc 0 0.6
RIN insrc in 300
VINN inn 0 0.6

* SAMPLING CODE
* Only B9 (BM4) sits at VREF on the P side. The others and the LSB plates sit at VSS.
VBHI bhi 0 {vref}

* TOP DRIVEN, XL FLOATING
* XL has no source here. xl_reset is off, and its HOLD port at VSS sets the DC level of XL
* through leakage, as it does in the hold phase. A 1 Gohm bias makes the operating point
* solvable at slow_cold and loads XL by under 1e-4 of its admittance at 1 MHz.
VTOP1 top1 0 dc 0.6 ac 1
RXL1 xl1 0 1G
XSIDE1 vdd vref 0 0 sample in top1 top1 xl1 bhi 0 0 0 0 0 0 0 0 0 pitsa_side
XCMP1 vdd vref 0 en clk top1 inn q1 qb1 comparator
XBQ1 qbuf1 q1 vdd 0 sg13g2_buf_1

* BOTTOM PLATES DRIVEN, XL FLOATING
VTOP2 top2 0 dc 0.6 ac 0
VBALLHI b9all 0 dc {vref} ac 1
VBALLLO ball 0 dc 0 ac 1
RXL2 xl2 0 1G
XSIDE2 vdd vref 0 0 sample in top2 top2 xl2 b9all ball ball ball ball ball ball ball ball ball pitsa_side
XCMP2 vdd vref 0 en clk top2 inn q2 qb2 comparator
XBQ2 qbuf2 q2 vdd 0 sg13g2_buf_1

* TOP DRIVEN, XL HELD
VTOP3 top3 0 dc 0.6 ac 1
VXL3 xl3 0 dc 0 ac 0
VBM0 bm0 0 dc 0 ac 0
XSIDE3 vdd vref 0 0 sample in top3 top3 xl3 bhi 0 0 0 bm0 0 0 0 0 0 pitsa_side
XCMP3 vdd vref 0 en clk top3 inn q3 qb3 comparator
XBQ3 qbuf3 q3 vdd 0 sg13g2_buf_1

* XL DRIVEN, TOP HELD
VTOP4 top4 0 dc 0.6 ac 0
VXL4 xl4 0 dc 0 ac 1
VBL0 bl0 0 dc 0 ac 0
VBLREST blrest 0 dc 0 ac 0
XSIDE4 vdd vref 0 0 sample in top4 top4 xl4 bhi 0 0 0 0 blrest blrest blrest blrest bl0 pitsa_side
XCMP4 vdd vref 0 en clk top4 inn q4 qb4 comparator
XBQ4 qbuf4 q4 vdd 0 sg13g2_buf_1

* COMPARATOR ALONE
VCMPIN cmpin 0 dc 0.6 ac 1
XCMP5 vdd vref 0 en clk cmpin inn q5 qb5 comparator
XBQ5 qbuf5 q5 vdd 0 sg13g2_buf_1

* SWITCH ALONE
VSWTOP swtop 0 dc 0.6 ac 1
XSW6 vdd vref 0 sample in swtop swtop body6 bottom6 boost6 bootstrap_sw
XWELL6 body6 vdd cparasitic c=60f
XWELLB6 bottom6 vdd cparasitic c=92f
XWELLN6 boost6 0 cparasitic c=10f

* ARRAY ALONE
VARTOP artop 0 dc 0.6 ac 1
VARXL arxl 0 dc 0 ac 0
VARBM4 arbm4 0 dc {vref} ac 0
VARBM arbm 0 dc 0 ac 0
XDAC7 artop arxl arbm4 arbm arbm arbm arbm 0 0 0 0 0 0 cdac_half

* BARE UNIT
VUNIT unitbot 0 dc 0 ac 1
VUNITTOP unittop 0 dc 0 ac 0
XUNIT8 unittop unitbot cap_cmim w=7u l=7u

* STARTING POINT
* The hold latches are bistable, so the operating point starts from a chosen state
.nodeset v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}
.nodeset v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd}
* The sampling switch holds its off state in a latch that the hold entry sets (CTRL at the
* boost node, the gate at VSS). Its operating point has a second solution with the gate
* up, which the solver took at two crossings of the supply and temperature ranges.
.nodeset v(xside1.xsw.gate)=0 v(xside1.xsw.ctrl)={vref} v(xside1.boost)={vref}
.nodeset v(xside2.xsw.gate)=0 v(xside2.xsw.ctrl)={vref} v(xside2.boost)={vref}
.nodeset v(xside3.xsw.gate)=0 v(xside3.xsw.ctrl)={vref} v(xside3.boost)={vref}
.nodeset v(xside4.xsw.gate)=0 v(xside4.xsw.ctrl)={vref} v(xside4.boost)={vref}
.nodeset v(xsw6.gate)=0 v(xsw6.ctrl)={vref} v(boost6)={vref}

.control
set failed = 0
set freq = 1e6
* Three points around the measuring frequency, because meas finds no value in a one-point sweep.
ac lin 3 0.5e6 1.5e6
let omega = 2*pi*real(frequency)

* CHARGES AT THE MEASURED NODES
* A held node takes the coupled charge in at the plus end of its source, a driven node
* gives it out, hence the signs.
let ctop_float = imag(-i(vtop1))/omega
let cdac = imag(i(vtop2))/omega
let ca = imag(i(vxl3))/omega
let cu = imag(i(vbm0))/omega
let cxl = imag(-i(vxl4))/omega
let clsb = imag(i(vbl0)+i(vblrest))/omega
let cbl0 = imag(i(vbl0))/omega
let ccmp = imag(-i(vcmpin))/omega
let csw = imag(-i(vswtop))/omega
let carray = imag(-i(vartop)-i(varbm4)-i(varbm)-i(varxl))/omega
let cbare = imag(i(vunittop))/omega

let m_ctop = -1
let m_cdac = -1
let m_ca = -1
let m_cu = -1
let m_cxl = -1
let m_clsb = -1
let m_cbl0 = -1
let m_ccmp = -1
let m_csw = -1
let m_carray = -1
let m_cbare = -1
meas ac m_ctop find ctop_float at=$freq > /dev/null
meas ac m_cdac find cdac at=$freq > /dev/null
meas ac m_ca find ca at=$freq > /dev/null
meas ac m_cu find cu at=$freq > /dev/null
meas ac m_cxl find cxl at=$freq > /dev/null
meas ac m_clsb find clsb at=$freq > /dev/null
meas ac m_cbl0 find cbl0 at=$freq > /dev/null
meas ac m_ccmp find ccmp at=$freq > /dev/null
meas ac m_csw find csw at=$freq > /dev/null
meas ac m_carray find carray at=$freq > /dev/null
meas ac m_cbare find cbare at=$freq > /dev/null

if m_ctop <= 0 or m_cdac <= 0 or m_ca <= 0 or m_cu <= 0 or m_cxl <= 0 or m_clsb <= 0
  set failed = 1
end
if m_cbl0 <= 0 or m_ccmp <= 0 or m_csw <= 0 or m_carray <= 0 or m_cbare <= 0
  set failed = 1
end
if $failed > 0
  echo "error: a capacitance measurement failed"
  quit 1
end

* DERIVED FIGURES
* The LSB dummy is tied to VSS inside the array, so it is taken as one more BL0 unit.
* cpm_routes_ff is the remainder of C_pM. It holds the route estimates and what reaches
* TOP through Ca from XL (the dummy and C_pL).
let cdac_ff = 1e15*m_cdac
let cpm_ff = 1e15*(m_ctop - m_cdac)
let cpm_ratio = cpm_ff/cdac_ff
let cpm_comparator_ff = 1e15*m_ccmp
let cpm_switch_ff = 1e15*m_csw
let cpm_array_ff = 1e15*m_carray
let cpm_routes_ff = cpm_ff - cpm_comparator_ff - cpm_switch_ff - cpm_array_ff
let cu_ff = 1e15*m_cu
let ca_ff = 1e15*m_ca
let cpl_ff = 1e15*(m_cxl - m_clsb - m_cbl0 - m_ca)
let chi = m_cbl0/m_cbare

* CA RESIDUAL
* C_L is everything on XL but Ca. A Ca short of C_L/31 gives a positive step
* at each MSB-half transition.
let cl_ff = 1e15*(m_cxl - m_ca)
let ca_dnl_signed = 31*(cl_ff - 31*ca_ff)/(cl_ff + ca_ff)
let ca_dnl_lsb = abs(ca_dnl_signed)

if cpm_ff <= 0 or cpl_ff <= 0
  echo "error: a parasitic came out negative"
  quit 1
end

* PRINT
set cdac_ff = "$&cdac_ff"
set cpm_ff = "$&cpm_ff"
set cpm_ratio = "$&cpm_ratio"
set cpm_comparator_ff = "$&cpm_comparator_ff"
set cpm_switch_ff = "$&cpm_switch_ff"
set cpm_array_ff = "$&cpm_array_ff"
set cpm_routes_ff = "$&cpm_routes_ff"
set cu_ff = "$&cu_ff"
set ca_ff = "$&ca_ff"
set cpl_ff = "$&cpl_ff"
set chi = "$&chi"
set cl_ff = "$&cl_ff"
set ca_dnl_signed = "$&ca_dnl_signed"
set ca_dnl_lsb = "$&ca_dnl_lsb"
echo "cdac_ff = $cdac_ff"
echo "cpm_ff = $cpm_ff"
echo "cpm_ratio = $cpm_ratio"
echo "cpm_comparator_ff = $cpm_comparator_ff"
echo "cpm_switch_ff = $cpm_switch_ff"
echo "cpm_array_ff = $cpm_array_ff"
echo "cpm_routes_ff = $cpm_routes_ff"
echo "cu_ff = $cu_ff"
echo "ca_ff = $ca_ff"
echo "cpl_ff = $cpl_ff"
echo "chi = $chi"
echo "cl_ff = $cl_ff"
echo "ca_dnl_signed_lsb = $ca_dnl_signed"
echo "ca_dnl_lsb = $ca_dnl_lsb"
quit 0
.endc
.end
