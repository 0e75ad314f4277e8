.subckt preamp VDD VREF VSS EN INP INN OUTP OUTN

* ENABLE
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; logic only, near-minimum
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; logic only, near-minimum
XMSW RTOP ENB VREF VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u        ; under 10 mV drop at 10 uA, keeps the bias set by RB
XMOFF BIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u    ; holds the mirror gate low when disabled

* BIAS
* RB and the loads are the same rppd type so the gain follows their ratio, not the sheet resistance.
* RB and the loads hang from VREF, not VDD, so the gain does not follow the supply. With
* both from VDD it went from 3.97 at ff, 1.08 V and 85 C to 5.48 at ss, 1.32 V and -20 C;
* with RB alone from VREF, from 3.94 to 5.05 at the supply ends of the three corners.
XRB RTOP BIAS VSS rppd w=0.5u l=120u b=0                                                    ; 62 kohm from VREF, about 8.7 uA at tt, centres the gain in 4 to 5
XMB BIAS BIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u            ; long L for mirror matching and output resistance
XMT TAIL BIAS VSS VSS sg13_lv_nmos w=2u l=1u m=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u        ; 4x the bias branch, 38 uA at tt, VDSAT 0.15 V against 0.17 V at slow_cold

* INPUT PAIR
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=5u l=0.35u as=1.45p ad=1.45p ps=10.58u pd=10.58u       ; area for 4.2 mV sigma, input cap about 27 fF
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=5u l=0.35u as=1.45p ad=1.45p ps=10.58u pd=10.58u       ; matches XM1

* LOADS
* From VREF the outputs sit near 0.6 V at tt, which keeps the pair in saturation with the
* tail at about 0.15 V.
XRL1 VREF OUTN VSS rppd w=0.5u l=43u b=0                                                    ; 22.6 kohm, gain 4.03 at fast_hot to 4.94 at slow_cold
XRL2 VREF OUTP VSS rppd w=0.5u l=43u b=0                                                     ; matches XRL1

* NOISE BANDWIDTH
* The outputs are slowed on purpose. Input-referred noise goes as 1/sqrt(C) at a fixed gain,
* and the latch alone left about 11 fF, which gave 0.33 mV rms.
XCBP OUTP VSS cap_cmim w=3.6u l=3.6u                                                       ; 20 fF, 0.20 to 0.26 mV rms with a 0.45 to 0.66 ns pole
XCBN OUTN VSS cap_cmim w=3.6u l=3.6u                                                       ; matches XCBP

.ends preamp
