.subckt bootstrap_sw VDD VSS SAMPLE IN TOP

* SAMPLE_B
XINVN sample_b SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives five small gates only
XINVP sample_b SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about twice the NMOS for a balanced edge

* MAIN SWITCH
* The main switch, the bottom-plate switch and the body switch share one isolated p-well
* (body). Its body follows IN while sampling, so Vth stays flat over the input range and
* the boosted gate never sits more than one boost voltage above the bulk.
XMAIN TOP gate IN body sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 6 um for Ron near 150 ohm at slow_cold, TOP on the shared inner drain to keep about 4 fF there
XBODYIN body gate IN body sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; only charges the well, kept small
XBODYOFF body sample_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the well at VSS through the hold, 417 ns to settle

* BOOST CAPACITOR
* The MIM bottom plate goes on the bottom node, which IN or VSS drives. Its substrate
* parasitic would otherwise share charge with the gate and cut the boost.
XCB boost bottom cap_cmim w=16u l=16u  ; about 385 fF, large against the gate-side load so the gate reaches about 92% of VDD above IN
XCBSUB bottom VSS cparasitic c=4f  ; bottom plate (Metal5) to substrate, estimate

* CHARGE PATH
XCHARGE boost gate VDD boost sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; recharges 385 fF from 0 V in well under one 41.7 ns clock
XBOTTOM bottom sample_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drops the boost node quickly at hold entry, where it still feeds the gate

* BOOST PATH
XTOIN IN gate bottom body sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; lifts the bottom plate to IN in about 1 ns, isolated well
* The gate draws its charge from the boost capacitor before XTOIN conducts. This device
* holds the bottom plate up in that gap, which would otherwise dip 0.3 V below VSS.
XTOINSTART IN SAMPLE bottom VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; weak, so that the boost node does not run far above VDD before the gate rises
XGATEUP gate ctrl boost boost sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; charges the gate node from the boost capacitor in under 1 ns
XCTRLDN ctrl SAMPLE bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pulls the pass PMOS gate to the bottom plate, small load on the boost node
XCTRLUP ctrl SAMPLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; parks the pass PMOS gate at VDD through the hold

* GATE RELEASE
* The cascode sits in its own isolated well tied to mid. Mid is parked at VDD while
* sampling, and the pull-down is kept much weaker than the cascode, so that mid never
* falls far below the gate as the hold begins.
XMIDUP mid sample_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; only charges the well and a junction
XGATEDN gate VDD mid mid sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about nine times the W/L of the pull-down
XMIDDN mid sample_b VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak on purpose, the gate mostly follows the boost node down

* ISOLATED WELLS
XWELLMAIN body VDD cparasitic c=12f  ; p-well to n-isolation junction, estimate for about 60 um^2
XWELLMID mid VDD cparasitic c=4f  ; cascode well, estimate
.ends bootstrap_sw
