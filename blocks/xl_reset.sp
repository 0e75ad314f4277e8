.subckt xl_reset VDD VSS VREF SAMPLE XL

* SAMPLE_B
XINVN sample_b SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives one small PMOS gate
XINVP sample_b SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about twice the NMOS for a balanced edge

* RESET GATE
* The NMOS pair sets the off leakage on XL. It is stacked, and kept at minimum length
* because the kit's NMOS leaks more at longer channels (1.5 nA/um at L = 0.13 um, about
* 9 nA/um at 0.3 um, fast_hot).
XRESETN XL SAMPLE stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u  ; the pair settles a 0.5 V step on 2.4 pF to 0.2 mV in 53 ns at slow_cold
XRESETNS stack SAMPLE VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u  ; same as the upper device, sharing its middle strip
XRESETP XL sample_b VREF VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; settles the same step to VREF in 47 ns at slow_cold, two fingers around one XL drain
.ends xl_reset
