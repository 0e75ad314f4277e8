.subckt decap VDD VREF VSS

* PMOS in inversion with the gate on VSS, 12.0 to 12.4 fF/um^2 of gate area over
* the three corners. PMOS is used because its gate current is about a tenth of
* the NMOS one at 85 C (3.4 uA against 33 uA for 100 pF at 1.32 V).
* The model shows no channel resistance in AC, so it is set by hand. With 14 to
* 18 kohm/sq under the gate and L = 4 um, R_sq L / (12 W) gives about 2.3 ohm on
* VDD and 2.8 ohm on VREF, which damps the 1 nH supply ring near 500 MHz.

* VDD
XPD VDD VSS VDD VDD sg13_lv_pmos w=2048u l=4u ng=256 as=594p ad=594p ps=4.1m pd=4.1m  ; 100 pF in 8192 um^2, 4 um length keeps the channel RC near 0.2 ns

* VREF
XPR VREF VSS VREF VREF sg13_lv_pmos w=2048u l=4u ng=256 as=594p ad=594p ps=4.1m pd=4.1m  ; 100 pF, settling holds from 30 to 300 pF
.ends decap
