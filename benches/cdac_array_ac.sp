DAC array alone: DAC capacitance, top-plate parasitic, Cu, Ca and C_L at 1 MHz

* BIAS
* The array is linear, so the DC levels only keep the operating point defined.
* The top plates sit at half the supply, the bottom plates at VSS.
.param vtop = {vdd/2}

* TOP DRIVEN, XL FLOATING
* 1 Gohm gives XL a DC path, under 1e-4 of its admittance at 1 MHz
VTOP1 top1 0 dc {vtop} ac 1
RXL1 xl1 0 1G
XDAC1 top1 xl1 0 0 0 0 0 0 0 0 0 0 0 cdac_half

* BOTTOM PLATES DRIVEN, XL FLOATING
VTOP2 top2 0 dc {vtop} ac 0
VBOTTOM2 bottom2 0 dc 0 ac 1
RXL2 xl2 0 1G
XDAC2 top2 xl2 bottom2 bottom2 bottom2 bottom2 bottom2 bottom2 bottom2 bottom2 bottom2 bottom2 0 cdac_half

* TOP DRIVEN, XL AND BM0 HELD
VTOP3 top3 0 dc {vtop} ac 1
VXL3 xl3 0 dc 0 ac 0
VBM03 bm03 0 dc 0 ac 0
XDAC3 top3 xl3 0 0 0 0 bm03 0 0 0 0 0 0 cdac_half

* XL DRIVEN, TOP HELD
VTOP4 top4 0 dc {vtop} ac 0
VXL4 xl4 0 dc 0 ac 0
VXL4AC xl4d xl4 dc 0 ac 1
XDAC4 top4 xl4d 0 0 0 0 0 0 0 0 0 0 0 cdac_half

.control
ac lin 3 0.5e6 1.5e6
let omega = 2*pi*real(frequency)

* CHARGES AT THE MEASURED NODES
let ctop_float = imag(-i(vtop1))/omega
let cdac = imag(i(vtop2))/omega
let ca = imag(i(vxl3))/omega
let cu = imag(i(vbm03))/omega
let cxl = imag(-i(vxl4ac))/omega

let m_ctop = -1
let m_cdac = -1
let m_ca = -1
let m_cu = -1
let m_cxl = -1
meas ac m_ctop find ctop_float at=1e6 > /dev/null
meas ac m_cdac find cdac at=1e6 > /dev/null
meas ac m_ca find ca at=1e6 > /dev/null
meas ac m_cu find cu at=1e6 > /dev/null
meas ac m_cxl find cxl at=1e6 > /dev/null
if m_ctop <= 0 or m_cdac <= 0 or m_ca <= 0 or m_cu <= 0 or m_cxl <= 0
  echo "error: a capacitance measurement failed"
  quit 1
end

* FIGURES
let cdac_ff = 1e15*m_cdac
let cpm_ff = 1e15*(m_ctop - m_cdac)
let cpm_ratio = cpm_ff/cdac_ff
let cu_ff = 1e15*m_cu
let ca_ff = 1e15*m_ca
let cl_ff = 1e15*(m_cxl - m_ca)
if cpm_ff <= 0
  echo "error: the top-plate parasitic came out negative"
  quit 1
end
echo "cdac_ff = $&cdac_ff"
echo "cpm_ff = $&cpm_ff"
echo "cpm_ratio = $&cpm_ratio"
echo "cu_ff = $&cu_ff"
echo "ca_ff = $&ca_ff"
echo "cl_ff = $&cl_ff"
quit 0
.endc
.end
