.subckt decap VDD VREF VSS

* PMOS in inversion with the gate on VSS, 11.9 to 12.5 fF/um^2 of gate area over
* the three corners. PMOS is used because its gate current is about a tenth of
* the NMOS one at 85 C (3.6 uA against 34 uA for 100 pF at 1.32 V).
* The model shows no channel resistance in AC, and the extraction carries no wire
* resistance, so neither is simulated. By hand, with 14 to 18 kohm/sq under the
* gate and L = 4 um, R_sq L / (12 W) gives about 2.3 ohm on VDD and 2.8 ohm on
* VREF, which damps the 1 nH supply ring near 500 MHz. The 7 ohm/sq gate poly of
* the 128 um fingers, contacted at both ends, adds about 1.2 ohm on each supply.

* VDD
XPD1 VDD VSS VDD VDD sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u  ; 8 x 2 fingers of 128 x 4 um make 8192 um^2 and 100 pF, 4 um length keeps the channel RC near 0.2 ns
XPD2 VDD VSS VDD VDD sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPD3 VDD VSS VDD VDD sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPD4 VDD VSS VDD VDD sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPD5 VDD VSS VDD VDD sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPD6 VDD VSS VDD VDD sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPD7 VDD VSS VDD VDD sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPD8 VDD VSS VDD VDD sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u

* VREF
XPR1 VREF VSS VREF VREF sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u  ; 100 pF, settling holds from 30 to 300 pF
XPR2 VREF VSS VREF VREF sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPR3 VREF VSS VREF VREF sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPR4 VREF VSS VREF VREF sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPR5 VREF VSS VREF VREF sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPR6 VREF VSS VREF VREF sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPR7 VREF VSS VREF VREF sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
XPR8 VREF VSS VREF VREF sg13_lv_pmos w=256u l=4u ng=2 as=87.04p ad=48.64p ps=257.36u pd=0.76u
.ends decap
