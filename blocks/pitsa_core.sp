.subckt pitsa_side VDD VREF VSS HOLD SAMPLE IN TOP TOPX XL B9 B8 B7 B6 B5 B4 B3 B2 B1 B0
* TOPX is the other side's TOP, for the cross capacitor of the switch
XSW VDD VREF VSS SAMPLE IN TOP TOPX body bottom boost bootstrap_sw

* SWITCH WELLS
* The extraction of the drawn switch does not give the junctions of its isolated p-wells
* to their n-isolation at VDD, so their capacitance stays here. The values are the kit's
* isolbox device at 0.6 V and tt for the boxes that layout/bootstrap_sw.py draws. The
* device's w and l are its outer size, ring included, so each box goes in 2.1 um larger
* than its p-well. The isolbox device itself stopped the operating point of the switch
* bench at tt.
XWELLBODY body VDD cparasitic c=60f  ; main switch well, 6.52 x 9.64 um, 62.9 um^2
XWELLBOTTOM bottom VDD cparasitic c=92f  ; well of the devices sourced at the bottom plate, 6.52 x 15.04 um, 98.1 um^2
* Nor does it give the junction of the boost node's n-well (XCHARGE, XGATEUP, XCTRLUP)
* to the substrate. The kit has no plain n-well diode, so the value is its isolbox
* device's outer junction (ddnwpsub, NWell to substrate) for the drawn 5.6 x 2.27 um well
* at 1.0 V and tt, the boost node's level through the hold. It falls to 9 fF at 1.9 V, the
* top of the tracking swing, and the junction is never forward biased, so a fixed value
* serves.
XWELLBOOST boost VSS cparasitic c=10f  ; boost n-well, 12.7 um^2 and 15.7 um of perimeter, 10.2 fF

XRST VDD VSS HOLD SAMPLE XL xl_reset
XDAC TOP XL B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VSS cdac_half

* ESTIMATED WIRE LOADS
* Routes outside the drawn array only. The extraction of cdac_half brings every wire
* from its units to the array's edge.
XWTOP TOP VSS cparasitic c=20f  ; 100 um Metal4 strap from the array's edge to the switch and the preamp
XWTOPX TOPX VSS cparasitic c=4f  ; 20 um Metal4 from the other side's TOP to this switch's cross capacitor
XWXL XL VSS cparasitic c=8f  ; 60 um strap from the LSB half to xl_reset
XWB9 B9 VSS cparasitic c=40f  ; driver to the array's edge, longest for the 16-unit group
XWB8 B8 VSS cparasitic c=20f
XWB7 B7 VSS cparasitic c=10f
XWB6 B6 VSS cparasitic c=6f
XWB5 B5 VSS cparasitic c=4f
XWB4 B4 VSS cparasitic c=40f
XWB3 B3 VSS cparasitic c=20f
XWB2 B2 VSS cparasitic c=10f
XWB1 B1 VSS cparasitic c=6f
XWB0 B0 VSS cparasitic c=4f
.ends pitsa_side

.subckt pitsa_core VDD VREF VSS INP INN SAMPLE_IN CMPCLK_IN CMPEN_IN
+ P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 CMP

* CONTROL BUFFERS
XBSAMPLE sample SAMPLE_IN VDD VSS sg13g2_buf_4
XBCMPCLK cmp_clk CMPCLK_IN VDD VSS sg13g2_buf_4
XBCMPEN cmp_en CMPEN_IN VDD VSS sg13g2_buf_2
XBCMP CMP q VDD VSS sg13g2_buf_1

* DAC CODE TO DRIVERS
* P side through inverters, N side through buffers, so that B_N is always the
* complement of B_P with one cell in each path.
XIP9 dp9 P9 VDD VSS sg13g2_inv_2
XIP8 dp8 P8 VDD VSS sg13g2_inv_1
XIP7 dp7 P7 VDD VSS sg13g2_inv_1
XIP6 dp6 P6 VDD VSS sg13g2_inv_1
XIP5 dp5 P5 VDD VSS sg13g2_inv_1
XIP4 dp4 P4 VDD VSS sg13g2_inv_2
XIP3 dp3 P3 VDD VSS sg13g2_inv_1
XIP2 dp2 P2 VDD VSS sg13g2_inv_1
XIP1 dp1 P1 VDD VSS sg13g2_inv_1
XIP0 dp0 P0 VDD VSS sg13g2_inv_1
XIN9 dn9 P9 VDD VSS sg13g2_buf_2
XIN8 dn8 P8 VDD VSS sg13g2_buf_1
XIN7 dn7 P7 VDD VSS sg13g2_buf_1
XIN6 dn6 P6 VDD VSS sg13g2_buf_1
XIN5 dn5 P5 VDD VSS sg13g2_buf_1
XIN4 dn4 P4 VDD VSS sg13g2_buf_2
XIN3 dn3 P3 VDD VSS sg13g2_buf_1
XIN2 dn2 P2 VDD VSS sg13g2_buf_1
XIN1 dn1 P1 VDD VSS sg13g2_buf_1
XIN0 dn0 P0 VDD VSS sg13g2_buf_1

XDRVP VREF VSS dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 cdac_driver
XDRVN VREF VSS dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_driver

* SIDES
* xl_reset holds XL at the rail of its own LSB plates in the sampling code
XSIDEP VDD VREF VSS VSS sample INP top_p top_n xl_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 pitsa_side
XSIDEN VDD VREF VSS VREF sample INN top_n top_p xl_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 pitsa_side

* COMPARATOR
XCMP VDD VREF VSS cmp_en cmp_clk top_p top_n q qb comparator

* CONTROL WIRE LOADS
XWSAMPLE sample VSS cparasitic c=15f  ; 150 um to both switches and resets
XWCMPCLK cmp_clk VSS cparasitic c=5f
XWCMPEN cmp_en VSS cparasitic c=5f
XWQ q VSS cparasitic c=3f

* DECOUPLING
XDECAP VDD VREF VSS decap
.ends pitsa_core
