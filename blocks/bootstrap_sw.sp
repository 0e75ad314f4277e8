.subckt bootstrap_sw VDD VREF VSS SAMPLE IN TOP CROSS BODY BOTTOM BOOST
* CROSS is the other side's TOP. The boost capacitor charges from VREF, so the boost
* voltage and the stress on every device stay the same over the supply range.
* BODY and BOTTOM are the two isolated p-wells, and BOOST the boost node, which is also
* the n-well of XCHARGE, XGATEUP and XCTRLUP. They are ports only so that the level
* above can carry the well junctions, which the layout extraction does not give.

* SAMPLE_B
XINVN sample_b SAMPLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives only the 46 fF kick capacitor, for a fast kick edge
XINVP sample_b SAMPLE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about twice the NMOS for a balanced edge

* RELEASE
* Delayed copy of SAMPLE_B for the bottom-plate and well pull-downs. It rises through a
* minimum PMOS into a MIM load, so it reaches 0.4 V 0.53 ns after SAMPLE falls at
* fast_hot and 1.6 ns at slow_cold, after the gate is below IN + 0.4 V (0.14 and
* 0.42 ns). It falls fast, so the bottom plate is let go at once when sampling starts.
* The times in this file are from adc_dc with the switch extracted, at each of the 16
* SAMPLE edges of both sides, from SAMPLE at VDD/2.
XRELEASEN release SAMPLE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; takes the node below 0.1 VDD in 0.15 ns at fast_hot, 0.33 ns at slow_cold
XRELEASEP release SAMPLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum width sets the slow rise, short so its Miller charge stays small
XRELEASECAP release VSS cap_cmim w=6.5u l=6.5u  ; about 64 fF of delay load

* MAIN SWITCH
* The main switch, the bottom-plate switch and the body switch share one isolated p-well
* (body). Its body follows IN while sampling, so Vth stays flat over the input range and
* the boosted gate never sits more than one boost voltage above the bulk.
XMAIN TOP gate IN body sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 6 um for Ron near 210 ohm at slow_cold with a 0.9 V boost, TOP on the shared inner drain to keep about 4 fF there
XBODYIN body gate IN body sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; only charges the well, kept small
XBODYOFF body release bottom bottom sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; takes the well down with the bottom plate, never ahead of it

* BOOST CAPACITOR
* The MIM bottom plate goes on the bottom node, which IN or VSS drives. Its substrate
* parasitic would otherwise share charge with the gate and cut the boost.
XCB boost bottom cap_cmim w=16u l=16u  ; about 385 fF, large against the gate-side load, so the drawn switch lifts the gate 0.80 to 0.89 V above IN
* At hold entry the gate dumps its charge onto the bottom node, which floats with the boost
* node until XBOTTOM turns on. On its parasitics alone it rose 0.38 V above IN at ss,
* 1.32 V and -20 C, and put 1.48 V on XTOINSTART.
XCBOT bottom VSS cap_cmim w=3.65u l=3.65u  ; 20 fF, halves that rise; IN charges it at each sampling start

* CHARGE PATH
* Kept weak on purpose. Once the gate is down it pulls the boost node towards VREF, and a
* strong device would drag the bottom plate before XTOIN is off. From VDD the boost
* node sat 1.32 V above the bottom plate at the top of the supply range, and the CTRL
* lag at sampling start put 1.53 V on XGATEUP at ss and -20 C.
XCHARGE boost gate VREF boost sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; still refills 385 fF from 0 V to 95% of VREF 35 ns after VREF is up at slow_cold, within the first 41.7 ns clock
XBOTTOM bottom release VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; takes the bottom plate below 50 mV 2.0 to 3.2 ns after SAMPLE falls at fast_hot and 5.0 to 8.1 ns at slow_cold, the later the higher IN, and the gate with it within 0.15 ns

* BOOST PATH
XTOIN IN gate bottom body sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; lifts the bottom plate to within 50 mV of IN in 0.3 to 1.0 ns at fast_hot, 0.6 to 2.2 ns at slow_cold, isolated well
* The gate draws its charge from the boost capacitor before XTOIN conducts. This device
* holds the bottom plate up in that gap, which would otherwise dip 0.3 V below VSS.
XTOINSTART IN SAMPLE bottom VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; weak, so that the boost node does not run far above VDD before the gate rises

* GATE DRIVE
* An inverter between the bottom plate and the boost node, so every device on it sees at
* most one boost voltage. CTRL low (at the bottom plate) lifts the gate to the boost node,
* CTRL high (at the boost node) ties the gate to the bottom plate.
XGATEUP gate ctrl boost boost sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; brings the gate to 90% of its boost in 0.8 to 1.0 ns at fast_hot, 1.5 to 2.2 ns at slow_cold, small to keep CTRL light
XGATEOFF gate ctrl bottom bottom sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; takes the gate from IN + Vb to within 50 mV of the bottom plate in 0.18 ns at fast_hot, 0.6 ns at slow_cold

* GATE HOLD-DOWN
* The CTRL latch alone has a second steady state with the gate up. When VREF comes up
* after VDD with SAMPLE low, the gate (lighter than CTRL) rose first at fast_hot and the
* latch kept the switch on. This pair ties the gate to the bottom plate whenever RELEASE
* is high, so gate-down is the only state with SAMPLE low. It is cascoded like the CTRL
* pair, because the gate is boosted above VDD while sampling.
XGATECAS gate VDD gate_stack bottom sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cascode, keeps the RELEASE-driven device below 1.5 V while the gate is boosted
XGATEDN gate_stack release bottom bottom sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the gate within a few mV of the bottom plate against the wake kick

* CTRL LATCH
* SAMPLE_B rising kicks CTRL up through XKICK by about 0.75 VDD at hold entry. Nothing
* ground-referenced can move CTRL there once IN is near VDD, so the kick is what turns
* the gate off first. The stacked pull-down sets CTRL back to the bottom plate when
* sampling starts, while the bottom plate is still at VSS.
XCTRLHOLD ctrl gate bottom bottom sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; keeps CTRL at the bottom plate near full scale, weak so that it cannot bleed the kick
XCTRLUP ctrl gate boost boost sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds CTRL at the boost node through the hold and drags it down with that node
XCTRLCAS ctrl VDD ctrl_stack bottom sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cascode, keeps the SAMPLE-driven device below 1.5 V when CTRL is boosted
XCTRLDN ctrl_stack SAMPLE bottom bottom sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; the pair overrides XCTRLUP when sampling starts
XKICK ctrl sample_b cap_cmim w=5.5u l=5.5u  ; about 46 fF, near three times the CTRL load, an estimated 16 fF with its 9 fF of drawn wiring

* CROSS CAPACITOR
* Once the gate is off, the gate falls from IN to VSS and couples about 4 fF x IN into
* TOP. On one side alone that is an input-dependent pedestal, 1.45 mV between 0.175 V
* and 1.025 V. The bottom node falls by IN at the same moment, so a matching capacitor
* from it to the other side's TOP adds the other side's input, and the sum of the two
* inputs is the fixed common mode. MIM bottom plate on the driven node.
XCROSS CROSS bottom cap_cmim w=1.6u l=1.6u  ; 3.8 fF, brings the pedestal difference under 0.12 mV at tt, slow_cold and fast_hot
.ends bootstrap_sw
