.subckt strongarm VDD VSS CLK INP INN Q QB

* CLOCKED TAIL
XMCK TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u          ; fast turn-on, wider than the pair needs

* INPUT PAIR
XM1 SN INP TAIL VSS sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u            ; 7.6 mV sigma, 1.6 mV after the preamp gain
XM2 SP INN TAIL VSS sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u            ; matches XM1

* CROSS-COUPLED PAIRS
XM3 RN RP SN VSS sg13_lv_nmos w=1u l=0.2u as=0.29p ad=0.29p ps=2.58u pd=2.58u                ; L above minimum for matching
XM4 RP RN SP VSS sg13_lv_nmos w=1u l=0.2u as=0.29p ad=0.29p ps=2.58u pd=2.58u                ; matches XM3
XM5 RN RP VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.29p ad=0.29p ps=2.58u pd=2.58u               ; L above minimum for matching
XM6 RP RN VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.29p ad=0.29p ps=2.58u pd=2.58u               ; matches XM5

* PRECHARGE
* The pair drains are precharged too, so no charge from the last decision is left.
XMP1 RN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u        ; resets RN well within the low half
XMP2 RP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u        ; matches XMP1
XMP3 SN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u        ; resets SN
XMP4 SP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u        ; matches XMP3

* OUTPUT BUFFERS
* Each latch node sees one small inverter. Driving the set-reset latch directly made the
* load depend on the held state, which gave a few millivolts of hysteresis.
XMIN1 RNB RN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u       ; light load on RN
XMIP1 RNB RN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u       ; light load on RN
XMIN2 SETB RNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u     ; drives one NAND input
XMIP2 SETB RNB VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u     ; drives one NAND input
XMIN3 RPB RP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u       ; matches XMIN1
XMIP3 RPB RP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u       ; matches XMIP1
XMIN4 RESETB RPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; matches XMIN2
XMIP4 RESETB RPB VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u   ; matches XMIP2

* NAND SET-RESET LATCH
* SETB falls when INP wins and sets Q.
XMQP1 Q SETB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u           ; drives a buf_1 input and QB gate
XMQP2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u             ; same as XMQP1
XMQN1 Q SETB QS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            ; stacked, 2x the inverter NMOS
XMQN2 QS QB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            ; same as XMQN1
XMBP1 QB RESETB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u        ; mirrors the Q side for equal loading
XMBP2 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u             ; same as XMBP1
XMBN1 QB RESETB QBS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u        ; same as XMQN1
XMBN2 QBS Q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            ; same as XMQN1

.ends strongarm
