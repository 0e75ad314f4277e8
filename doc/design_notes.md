# PITSA design notes

Each entry is a failure met while building the first cut, with its cause and the
fix that is in the design now.

## Controller in ngspice

- **No activity from the controller.** SAMPLE and CMP_EN never rose. ngspice's
  Icarus bridge ties the first node of a d_cosim port list to the leftmost bit of
  the Verilog vector, so reset and clock reached the wrong bits. The wrapper now
  declares ascending ranges (`[0:3]`, `[0:23]`), so node order and bit index agree.
- **ngspice stalled at the first time step** with a 34-bit output vector. The
  wrapper leaves DACN out and the N side takes DACP through non-inverting kit
  buffers, which keeps B_N the complement of B_P with one cell in each path.
- **Two bits decided per clock.** The clock bridge had a gap between `in_low` and
  `in_high`, and each edge passed through an unknown that Icarus counts as a second
  edge. The bridge now has a single threshold at half the supply.
- **Deck parameters missing in the control section.** `.param` values are not
  vectors there. Times and levels go through `.csparam`.

## Sampling switch and XL reset

- **1.68 V across the gate-release cascode at tt.** The middle node floated low
  while the gate was boosted. It is now held at VDD while sampling (`XMIDUP`), with
  a weak pull-down and a 2 um cascode.
- **Bottom plate of the boost capacitor at -0.31 V as sampling started.** The gate
  drew charge while the plate floated, which put 1.51 V on the control devices. A
  weak SAMPLE-gated NMOS from the plate to IN (`XTOINSTART`, 0.8 um) holds it.
- **1.50 V at slow_cold as the hold began.** The gate feed still conducted while
  the boost node was above VDD. `XBOTTOM` went from 1 to 2 um so the boost node
  falls first.
- **XL leakage 4.8 nA at fast_hot with L = 0.2 um.** The kit's NMOS leaks more at
  longer channels. The reset NMOS is now a stacked pair at minimum length.
- **Operating point failed at t = 0** with IN at 0.15 V and the supplies at 0 V.
  Every bench source now ramps from 0 V.

- **The input pulled down at hold entry (review finding R11).** At fast_hot with
  -0.85 V in, VINN fell from 1.025 V to about 0.8 V within 0.3 ns of SAMPLE
  falling, and TOP sampled an input-dependent pedestal (-21.3 mV at 1.025 V,
  -9.9 mV at 0.175 V). The cause was the order of events: XBOTTOM and XBODYOFF,
  driven by SAMPLE_B, turned on while the boosted gate was still up, so XTOIN and
  XBODYIN still joined IN to a node pulled to VSS. The gate now goes down first.
  It is driven by an inverter between the bottom node and the boost node, whose
  input CTRL is kicked up by SAMPLE_B through a 46 fF MIM, so the gate reaches IN
  within 0.1 ns at fast_hot and 0.25 ns at slow_cold. The bottom-node and well
  pull-downs take a delayed copy of SAMPLE_B (RELEASE) that crosses Vth 0.35 to
  1.7 ns later, and the well is now pulled to the bottom node, not to VSS. The dip
  at IN fell to 4 to 16 mV and the pedestal to about -2 mV.
- **Pedestal still 1.33 to 1.53 mV apart between 0.175 V and 1.025 V.** Once off,
  the gate falls from IN to VSS and couples about 4 fF times IN into 2.4 pF of
  TOP. A capacitor from the other side's TOP to this switch's bottom node, which
  falls by its own IN at the same moment, adds the other side's input, and the sum
  of the two inputs is the fixed common mode. A 6 fF capacitor on the gate node
  first cut the boost by 30 mV and raised Ron 14% at slow_cold, since the gate
  shares its charge with it; on the bottom node, which IN drives, it costs
  nothing. Sides of 1.5, 1.6 and 1.7 um gave 0.06 to 0.26, 0.01 to 0.11 and 0.09
  to 0.30 mV over tt, slow_cold and fast_hot; 1.6 um (3.8 fF) is in. The
  `bootstrap` bench drives the partner switch at the complementary input for the
  two hold-entry samples.
- **1.53 V on XGATEUP at ss, 1.32 V and -20 C** (crossing run). Two causes. The
  boost capacitor charged to VDD, so the boost node sat 1.32 V above the bottom
  node, and at sampling start CTRL lagged 0.2 V behind the bottom node as it rose.
  At hold entry the gate dumped its charge onto the floating bottom node, which
  rose 0.38 V above IN and put 1.48 V on XTOINSTART. Three tries: a slower
  SAMPLE_B fall (1.53 V, or 1.45 V with Ron 240 ohm at slow_cold, as the boost
  node leaked back through XCHARGE); a stronger XCTRLHOLD (1.52 V); the boost
  capacitor charged from VREF (1.48 V, Ron up by about 20%). The design takes the
  last with 20 fF from the bottom node to VSS, which halves its rise: 1.40 V worst
  over the three corners and the four crossings, Ron at most 218 ohm.
- **Gate 0.3 V above IN for about 1 ns after hold entry at fast_hot.** Read from
  the `adc_dc` waveforms at fast_hot and slow_cold (first hold entry, -0.85 V in):
  after the gate falls to the bottom node, that node still carries the gate's
  charge and sits 0.3 V above IN at fast_hot (0.22 V at slow_cold) until RELEASE
  turns XBOTTOM on, so the switch is near its threshold for about 1 ns and the
  sampling instant is that much later. It is the same on both sides at both input
  ends, and the sampled differential stays within 0.05 LSB at fast_hot, so nothing
  was changed. CTRL lags the rising bottom node by up to 0.35 V for about 2 ns
  at sampling start, which the device-voltage rows hold.
- **Switch on in the AC operating point at two crossings.** cdac_ac gave
  cpm_ratio 0.63 and 2.0 at ff, 85 C and the low supply or slow passives. The new
  hold state is a latch that the hold entry sets; with no transient, the solver
  found the other solution, gate up. The bench sets the hold state with node sets,
  as it does for the comparator's hold latch.

- **The switch woke with its gate boosted while SAMPLE was low (review finding
  R13).** The first wake case in `bootstrap` passed the unmended switch, because
  VDD ramped in the same deck and SAMPLE_B, rising with it, kicked CTRL up through
  XKICK before VREF came. The wake side now has its own VDD, up from the start,
  and its CTRL, gate, boost and bottom nodes start at 0 V. The unmended switch then
  ended with its gate 0.64 V above the bottom node and drew 129 uA from IN at
  fast_hot. A cascoded pull-down from the gate to the bottom node, gated by
  RELEASE (XGATECAS, XGATEDN), makes gate down the only state with SAMPLE low: the
  gate stays within 1 uV of the bottom node at every corner and supply end, and Ron
  (211 ohm), the worst device voltage (1.418 V) and the pedestal difference
  (0.18 mV) held on the schematic.
- **Waveforms with the switch, preamp, latch and array extracted.** Read from a
  copy of `adc_dc` that saved every node of the core, at slow_cold and fast_hot,
  on the tree of commit cc80ad8: at the first hold entry the gate is within
  0.07 V of IN 1 ns after SAMPLE falls at slow_cold, and within 0.16 V 0.3 ns
  after it at fast_hot, with no second rise while SAMPLE is low. TOP stays within
  0.16 to 1.03 V and XL within -0.023 to 1.023 V over the eight conversions. The
  latch's RN and RP overshoot to 1.50 V at the precharge edge at fast_hot, under
  the kit's 1.65 V for sg13_lv devices. Nothing else stood out, and nothing was
  changed.
- **Driver, XL reset and decoupling nodes with every block extracted.** A copy of
  `adc_dc` on the tree of 5cb8d56 printed the extremes of the driver outputs, XL
  and SAMPLE_B of both resets over the run at slow_cold and fast_hot. The bottom
  plates of the 16-unit groups reach 1.081 V at the most and -0.094 V at the
  least, kicked through the array while other plates switch, and settle back to
  their rails. XL stays within -0.022 to 1.021 V and SAMPLE_B within -0.046 to
  1.347 V. No junction comes near forward bias and no device voltage near the
  kit's limit, so nothing was changed.

## Comparator

- **A few millivolts of latch hysteresis.** The NAND latch loaded the two latch
  nodes differently with the held state. An inverter pair on each node now buffers
  the NAND latch, and the trip point sits within 0.3 mV.
- **Noise estimate 335 uV at tt** with only the latch on the preamp outputs. A
  20 fF cap_cmim on each output limits the noise bandwidth, which gives 200 to
  260 uV with the pole still under 0.67 ns.
- **Empty AC and noise vectors.** A `.save` line limited what `.noise` kept. AC and
  noise now keep every vector, and `save` is issued only before the transients.

- **Preamp gain 3.94 to 5.05 at the supply ends of the three corners.** With RB
  from VDD the tail current followed the supply (3.97 to 5.48 over the
  crossings). Three tries: RB from VREF (crossings 4.07 to 4.87, but 3.94 at
  fast_hot and 1.08 V and 5.05 at slow_cold and 1.32 V); RB from a Thevenin
  divider at 0.8 VREF (4.36 to 5.55, dropped); the load resistors from VREF too,
  so the output level and the pair's drain voltage no longer follow the supply.
  The gain then moves by under 0.1% between 1.08 and 1.32 V, and loads of 43 um
  (22.6 kohm) centre it at 4.03 to 4.94. The bench now counts the preamp current
  from VDD and VREF together.

## DAC drivers

- **BL4 to BL3 move took 9.4 ns at slow_cold** with the LSB half drivers scaled
  down from the MSB half. BL4 carries the same 1.19 pF as BM4, so BL4 and BL3 now
  match BM4 and BM3. The worst move settles in 6.6 ns.
- **MSB plate above VREF at the DAC reset.** On the extracted drivers at fast_hot and
  1.08 V (a scratch copy of `adc_dc` with the drivers, XL resets and decoupling
  extracted), the N-side MSB plate rose to 198 mV above VREF for about 0.5 ns at the
  DAC reset that starts sampling, 195 mV on the driver's schematic. The LSB plates of
  that side rise together with SAMPLE, TOP_N jumps by 0.3 V through the closing
  switch, and it kicks the MSB plate up before its driver turns it to ground. The
  PMOS drain junction is then 0.2 V forward, where the kit's junction model
  (saturation current density 2.7e-8 A/m^2 at its reference temperature) passes no
  charge of note, and the PMOS, which is on, returns the excess to VREF. VREF dips by
  11 mV and is back within 0.2 mV of its level 6 ns later, about 75 ns before hold
  entry, so the codes do not see it. No change was made.
- **Driver current over its share.** Both sides draw about 18 uW from VREF at
  2 MS/s against 12 uW in the plan's power budget. The cause is conventional
  switching of the full LSB half. It is well inside the 400 uW row and stays as it
  is in the first cut.

## DAC array layout

- **Empty cells from the kit's via_stack PCell.** Given its via counts as strings
  it printed a traceback and drew nothing, and the array still wrote a GDS. The
  script now passes numbers and stops when any PCell draws an empty cell.
- **Off-grid ends on the metal part of Ca.** The finger length from
  `blocks/ca_sizing.py` put its ends between 5 nm grid points, which the kit's
  DRC deck reports. The finger is centred on the XL spine and its length is
  rounded to 10 nm, so both ends stay on the grid.
- **6.1 fF from BM2 to XL in the first floor plan.** A BM2 unit sat beside the
  Metal5 of Ca, which is XL. The floor plan now puts units of the heavier bits
  there, where the same coupling is a smaller share of their weight: BM4, BM3
  and BM2 to XL are 4.27, 2.41 and 3.22 fF on the extracted array.
- **Ca from the extraction.** Iteration 0, a 10 um finger: C_L 2451.2 fF,
  Ca 78.938 fF, a step of +0.051 LSB at each MSB-half transition. Iteration 1,
  11.56 um: Ca 79.069 fF, under 0.001 LSB, within the 0.02 fF at which
  `blocks/ca_sizing.py` stops (`cdac_ac` at tt on the extracted array with its
  loads; the table is in that script).
- **The kit's DRC deck misses two wide-metal cases.** Written as test cases for
  `layout/check_rules.py`, a gap between two wide lines and a tie that reaches an
  N+ area only in part were not flagged by the kit's deck; the own script checks
  both on the drawn array.

## Switch and comparator layout

- **Switch DRC.** The first run failed pSD.b (PMOS 0.6 um apart, now 0.7 um),
  M1.d (Metal1 area on the shortest strips), nmosi.b (Activ in an isolated p-well
  needs 1.24 um of nBuLay around it, so the devices sit 0.6 um inside the box) and
  TM1.a. The kit's cmim PCell draws TopMetal1 only 1.26 um wide for the 1.6 um
  cross capacitor, which fails TM1.a by itself, so the script draws a wider square
  over it. Diffusion shared between devices of unequal widths gave ContBar and
  Gat.d errors, and only the two equal-width cascode stacks share a strip.
- **The first switch extraction cut the boost from 0.91 to 0.85 V** and put Ron at
  267 ohm at slow_cold. The gate-side tracks moved next to the row, the track pitch
  went to 1.0 um, the BOTTOM well went beside the boost n-well and the boost tab
  next to the PMOS, which brought Ron to 242 ohm on the switch alone.
- **The switch's well estimates were low by three and eighteen times.** The drawn
  isolated p-wells hold 33 um^2 (main switch) and 57 um^2 (bottom-node devices).
  The kit's isolbox device gives 34 fF and 56 fF for them at 0.6 V and tt, against
  the 12 fF and 3 fF of the schematic. The isolbox device itself stopped the
  switch bench's operating point at tt (gmin and source stepping failed on its
  p-well diode with every supply at 0 V), so the level above carries the two
  junctions as `cparasitic` of those values. The extraction gives none of them.
- **Preamp input asymmetry in the first extraction.** The gate buses sat above the
  pair next to a drain bus, which gave INN 1.0 fF of wiring to its own drain
  against 0.26 fF on INP, multiplied by the gain into several fF of input
  capacitance. The gate buses moved under the pair, one on each side of the tail
  bus (0.12 fF each). OUTP and OUTN coupled by 2.7 fF; 1 um between their buses
  brought it to 1.7 fF.
- **Extracted preamp gain 0.4 to 1.1% below the schematic** (4.016 at fast_hot
  against the lower limit of 4). Schematic variants at fast_hot traced it to the
  input devices drawn as two 2.5 um halves (4.033 to 4.009, the model's
  narrow-width effect), the loads in two pieces (+0.4%, 140 ohm of heads each) and
  RB in four pieces (-0.2%). All three together give 4.016, as the extraction. The
  gain rows hold at every corner, 4.016 at fast_hot the least, and at the crossings
  of the ranges (4.13 to 4.73), so the loads stay at 43 um.
- **The extracted latch could not resolve 1 mV** at first. With one pair of
  cross-coupling tracks, RN sat on the upper one, and Magic couples each edge to
  the nearest edge on the same metal up to 8 um away (`sidehalo 8`) without
  screening by lower layers: the clock's Metal2 bar 1.7 um above coupled 71 aF
  more to RN than to RP. One crossover still left 0.2 to 0.46 mV of offset. The
  latch now has two crossings, the second turned round, so each net crosses over
  once on Metal3 and under once on Metal2, and the clock risers run outside the
  core. RN and RP carry 4.816 and 4.818 fF, and the extracted latch alone has
  -0.04 to -0.10 mV of offset. The cost is 2.4 fF between RN and RP, and the
  slowest decision of 1 mV at the latch went from 1.19 to 1.40 ns at slow_cold.
- **Q and QB short at the first latch LVS.** The loop that joins each output line
  to the next column's gate pad also ran for the last NAND column.
- **The boost node's n-well junction was carried nowhere (review finding R16).**
  XCHARGE, XGATEUP and XCTRLUP sit in a 5.6 x 2.27 um n-well on the boost node
  (12.7 um^2, 15.7 um of perimeter), and Magic does not extract its junction to the
  substrate. BOOST is now a port, labelled at the end of its track like BODY and
  BOTTOM, and the level above carries 10 fF from it to VSS. The kit has no plain
  n-well diode, so the value is the isolbox device's outer junction (`ddnwpsub`) at
  1.0 V and tt, 8.9 fF at 1.9 V. The diode in its place gave 250.0 against 251.6 ohm
  on the switch bench at slow_cold, and the junction is never forward biased (the
  boost node's lowest value is 0 V), so the fixed capacitance stays. On the
  extracted switch, `bootstrap` Ron at slow_cold went from 237.3 to 242.8 ohm and
  the last boost from 0.858 to 0.837 V.
- **The p-well junction estimates were low by 1.75 times.** The isolbox device's w
  and l are its outer size, ring included (its well area is (w - 2.1 um)(l - 2.1 um)),
  and the estimates had fed it the inner boxes, which took the ring off twice
  (33 and 57 um^2). The drawn p-wells are 6.52 x 9.64 um and 6.52 x 15.04 um, 62.9
  and 98.1 um^2, which the device gives as 60.0 and 91.5 fF at 0.6 V and tt. The
  level above and the switch benches now carry 60 and 92 fF. `bootstrap` Ron went
  from 242.8 to 241.8 ohm at slow_cold and the worst crossing (slow_cold with fast
  passives) from 275.7 to 274.0 ohm, and the pedestal difference from 0.083 to
  0.110 mV at slow_cold.
- **Timing comments of the switch from its extraction (review finding R17).**
  From `adc_dc` at fast_hot and slow_cold, 16 SAMPLE falls each: RELEASE reaches
  0.4 V at 0.53 and 1.60 ns, the bottom node is below 50 mV at 1.9 to 2.8 and 4.5 to
  7.0 ns (later the higher IN is), and the gate is below IN + 0.4 V by 0.14 and
  0.42 ns, so the order of events holds. With the p-well junctions at their drawn
  sizes (above) the bottom node takes 2.0 to 3.2 and 5.0 to 8.1 ns (P side). At
  each hold entry the gate first rises by 80 to 93 mV before it falls, because its
  charge lifts the bottom node 0.12 to 0.17 V above IN and the boost node follows
  through XCB until XGATEUP is off.

## Driver, XL reset and decoupling layout

- **Decoupling drawn as few devices.** Every converter bench simulates the
  decoupling's extraction, so it should add few devices. Magic extracts each gate
  finger as a device of its own, so a multi-finger PCell does not cut the count.
  Each supply is eight pmos PCells of two 128 x 4 um fingers, 16 devices and
  8192 um^2 of gate, and the schematic repeats the eight instances.
- **Decoupling DRC.** The first run gave 5033 V1.b1 errors (via arrays larger than
  3 x 3 on a 0.44 um pitch need 0.29 um spacing; the pitch is now 0.48 um), 8 LU.a
  errors (n-well ties only at the ends of each 81 um row left the middle devices
  more than 20 um from a tie; a tie column now follows every second device) and one
  NBL.c error (the ntap1 PCell draws nBuLay, and the inner ties of the two wells
  were 3.0 um apart where 3.2 um is needed).
- **Decoupling bench.** The real part of the supply admittance at 1 MHz is set by
  the gate conductance (5.7 ohm at tt, 27 ohm at fast_hot on VDD), not by a series
  resistance, and the model and the capacitance-only extraction carry no channel
  or wire resistance. The bench reads the capacitance at 1 MHz and leaves the
  series resistance to the estimate in `blocks/decap.sp`.
- **XL reset settles in 41 ns at slow_cold, not 47 to 53 ns.** The schematic's
  comments give each path on its own. With the NMOS pair and the PMOS both on, the
  bench gives 41.1 ns to 0.2 mV on the schematic and 41.13 ns on the extraction.
  XL carries 0.48 fF of the block's wiring, 0.24 fF of it to VREF.
- **XL reset drawn with a shared XL drain.** The PMOS is two fingers round one XL
  drain (0.38 um^2 of drain area on XL against 0.68 um^2 as one finger), and the
  stacked NMOS pair shares its middle strip. The schematic follows the layout.
- **The driver's slowest plate waits for VREF.** In `driver_step` the slowest
  settling (8.74 ns at slow_cold) is the N side's sampling code, where nine plates
  rise at once and VREF recovers through 10 ohm into the decoupling. One MSB move
  alone takes 7.9 to 8.1 ns.
- **Driver drawn with fewer, wider fingers.** With every leaf extracted, the two
  drivers were 72 of the converter's 279 transistor instances, because Magic
  writes each of the 4- and 2-finger columns as 4 and 2 devices. The 16-unit
  columns are now two fingers of 1 and 3 um round one B drain and the 8-unit
  columns one finger of 1 and 3 um, so a driver extracts to 24 devices (LVS still
  matches 20 after merging). The B drain keeps its area on the 16-unit plate (1.14
  um^2, less perimeter) and gains 0.45 um^2 on the 8-unit plate. Wider NMOS fingers
  are stronger: at slow_cold and 50 mV the 16-unit NMOS is 466 ohm against 508,
  the PMOS 521 against 512, so the NMOS is now about 10% below the PMOS.
  `plate_settling` moved from 8.72 to 8.80 ns at slow_cold, the area from 158 to
  179 um^2. `adc_dc` at tt ran 7.4% faster beside the unchanged netlist (215 s
  against 233 s, the same 160.4 to 160.6 thousand iterations), and no code moved
  at any corner (residues within 0.017 LSB in `adc_dc`, 0.010 LSB in `adc_supply`,
  0.024 LSB in `adc_powerup` at fast_hot, where the same fingers merged into one
  instance each, a purely numerical change, also moved 0.024 LSB).
- **Decoupling fingers stay as they are.** Its 32 extracted devices are 11% of
  the converter's, but fewer fingers for the same 8192 um^2 a supply mean longer
  fingers, and either the gate poly (256 um fingers: about 4.7 ohm against 1.2)
  or the channel (8 um length: about 9 ohm against 2.3, and 0.8 ns of channel RC)
  takes four times the series resistance, which neither the model nor the
  extraction would show.

## Benches

- **Measurement lines judged as figures.** `meas` prints `name = value`, which the
  sign-off reads as a figure. Every `meas` is redirected to /dev/null and figures
  are printed by `echo` alone.
- **Every AC measure failed** on a one-point sweep. `cdac_ac` sweeps three points
  around 1 MHz.
- **cdac_ac fell back to a transient operating point at slow_cold.** XL of the
  hold-state copies has no DC path but leakage, and gmin and source stepping
  failed. A 1 Gohm bias on those XL nodes (under 1e-4 of the array's admittance at
  1 MHz) and node sets on the bistable hold latches give a true operating point.
- **Square wave applied with the wrong sign.** The series burst sources of
  `adc_supply` were first wired with the wave reversed, so the phase table named
  the wrong polarity. Their node order was swapped and the run repeated.
- **Planted fault stopped applying.** `tests/faults/swapped_bottom_plates.patch`
  was written against the core's old side instances; once the sides took the
  other TOP for the cross capacitor, its hunk no longer matched and the first
  clean-clone CI run ended SIGNOFF FAIL on the faults check. The patch was
  rewritten against the new netlist, and the next CI run caught it
  (eight_inputs_typical 109 LSB).
- **Clean ripple window overlapped the previous burst.** The window now runs from
  about 10 ns before sampling to the last decision of a clean conversion.
- **First start-up code one LSB off at 0.300 V.** The input sat on the 668/669
  edge at tt, and the looser solver tolerance alone gave 669 668 668 668. The
  input moved to 0.301 V, off the edge, where all four codes agree.
- **Input positions failed with comparator offset.** The first `make mismatch`
  on the drawn comparator stopped the post of 13 of 30 `adc_dc` seeds with "last
  residue is N steps from its level". The check wanted each input's last residue
  within 1.5 DAC steps of zero, but the comparator decides about its own offset, so
  every last residue moves by that offset (up to 4.5 steps at 4.98 mV sigma). The
  positions themselves do not depend on it. The check now holds each residue
  within 1.5 steps of the centre of all eight. Seed 4, one of the five that the
  sign-off runs for `eight_inputs_mismatch`, was among the 13.
- **The swapped-plates fault stopped being caught.** In the first clean-clone CI
  run with the mended check (commit 4e58885), the faulted converter's residues
  did not fit its codes (one input 65 steps from the others), so the post exited
  with an error and `eight_inputs_typical` had no value instead of 110 LSB, which
  the faults check does not count as caught. Residues that do not fit are a fault
  of the converter, not of the bench: the post now prints the code figures, says
  on stderr that it has no positions, and leaves the position figures out, so the
  rows on them fail as unmeasured. A missing or garbled file still stops it. The
  first version of that message began with "error:", and the sign-off voided the
  run on it (CI run on 6f285f5), so it no longer does.

## Model

- **Bit weights from single-bit moves disagreed with the AC weights by 0.9 LSB.**
  Moving one bit at a time from the sampling code swings TOP by up to 0.49 V,
  where the preamp input capacitance is no longer its value at balance, and the
  B9 weight read 0.4% high (max DNL from the measured weights 0.98 LSB against the
  model's 0.047 LSB). The transient now takes one real sample and hold per bit
  and crosses the carry into that bit and back, with TOP within about 1 LSB of
  the point where the comparator decides. Half the difference of the two steps
  cancels the leakage drift, and the bench fails if TOP moves more than 0.01 LSB
  in the last 5 ns before a read.
- **C_pM of the model is 78.0 fF at tt, against 67.6 fF in `cdac_ac`.** The model
  drives TOP_P and TOP_N in antiphase, as a conversion does, and the preamp's
  differential input then carries its Miller part. `cdac_ac` holds the other
  input at DC. The difference moves the gain, not the DNL.
- **Model gain error 0.3% above that of `adc_dc`, and its INL 0.05 LSB against a
  bow of 0.2 to 0.3 LSB at the eight inputs (review finding R15).** The model's
  gain was the small-signal one at balance, while the held TOP charge is not
  linear in the TOP difference. The model bench now steps TOP_P - TOP_N from -1 to
  +1 V in 50 mV steps about 0.6 V on the loaded array, takes the capacitance of
  everything on each TOP at each step with the two TOPs driven in antiphase, and
  solves the held charge with it (`model/charge.py`). The held capacitance a side
  falls by 12 fF from balance to +-0.8 V at tt (2490.7 fF at balance), by 15 fF at
  +-0.4 V at slow_cold, and by only 6 fF at +-0.4 V but 11 fF at +-0.8 V at
  fast_hot. With it the model's gain error is 2.80 / 2.57 / 3.07% at tt /
  slow_cold / fast_hot against 2.83 / 2.60 / 3.06% from `adc_dc`, and its INL at
  the eight inputs follows the converter's within 0.042 LSB at every corner (the
  `model` and `adc_dc` runs of the clean-clone CI run on commit 4e58885). An
  earlier model run, before the latch was drawn, gave 2.73 / 2.50 / 3.01%, and
  what closed that gap was not traced. The sweep takes every element
  on TOP together, the switch's junctions among them, and was not split by element.
  The preamp's input charge alone predicted a bow of the opposite sign at fast_hot,
  and which element turns it round there is not known.

## Controller on the kit's cells

- **Timestep too small at the first clock edges after reset.** With the routed
  controller in `adc_power`, the transient stopped at 52 ns (trap and gear at the
  default reltol) and at 73 ns (gear with 1 pF added at the supply wire node).
  At `reltol=1e-4` with gear it ran through at tt, but at slow_cold it stopped at
  573 ns, where a clock fall crossed the threshold of the clock buffer just after
  the step had doubled to 250 ps. With the step held to 0.2 ns it runs through at
  every corner, at about 1.1 to 1.3 CPU seconds a simulated ns.
- **Power window without a DAC return.** The first conversion after reset has no
  return to the sampling code at its start, so a window from one SAMPLE rise to
  the next left out the return at its end and read VREF at 57.0 uW. The
  controller also enables the preamp on the rising edge of cycle 0, half a clock
  into that window. The window now runs from a quarter clock after that edge to
  the same point of the next conversion, so it holds one of each event of the
  12-clock period with the preamp on.
- **Code read as 0 in the power run.** DOUT is registered on the edge that raises
  SAMPLE again, so it was read 5 ns too early. It is read 10 ns after that edge
  now, and the own row `power_reference` holds the code.
- **Checks of the power run that did not run.** The window check used `tclk`,
  which was not passed to the control section, so its `let` failed and the check
  was skipped with only a warning. The code read took a level below 0 V as a
  failed measure, and the tt run stopped at the first low bit (o0), whose level
  was not above 0 V. The check now starts from a failing value, and a failed
  measure is one below -1 V.
- **`$isunknown` reported an unknown on known bits** in Icarus 13 for some
  concatenations, which failed the first reset test run falsely. The benches
  count unknown bits with `$countbits` instead.

- **The CMP_CLK enable was not timed (review finding R14).** Synthesis mapped the
  RTL's latch and AND gate to a generic latch and and2, and the timer found no path
  through the latch's output. The controller now instantiates the kit's clock-gate
  cell `sg13g2_lgcp_1` by name (the platform keeps it as don't-use, which only
  stops synthesis from choosing it), with a behavioural model in
  `rtl/sg13g2_lgcp_1.sv` for Icarus and d_cosim. Its enable has 0.83 ns of hold
  and 39.4 ns of setup slack at the slow Liberty corner and 0.31 and 40.6 ns at the
  fast one. A scratch flow run of the old RTL listed no unconstrained endpoint but
  the cmp_clk port, so the flow bench also counts the clock-gate cells.
- **A CMP_EN raised early or late passed the logic bench** (review finding P6).
  The bench now checks the enable before every rising edge against its contract.

## Power cut

The routed controller drew about 65 uW of the 134.7 uW at tt, and the preamp about
47 uA from VREF at all times. Each entry below is one change and what it met.

- **Thirty clock inverters.** Yosys already put the falling-edge flip-flops behind
  one shared inverter. The stock CTS step `repair_clock_inverters` then cloned it
  next to every register. `set_dont_touch` on the inverter made CTS stop
  (ODB-0370), so `flow/pre_cts.tcl` leaves that step out, and two kit inverters
  (`sg13g2_inv_1`, instantiated by name, with a model for Icarus in
  `rtl/sg13g2_inv_1.sv`) take at most eight loads each, because CTS does not buffer
  below them.
- **Clock tree buffers.** CTS picked buf_4 and buf_8. With `CTS_BUF_LIST` set to
  buf_1 the clock network drew 8.8 uW in place of 28.0 uW at tt.
- **DOUT loaded every clock.** DOUT now loads only on the falling edge in cycle 11,
  through kit clock gates. One gate for ten flip-flops broke the fanout limit of 8
  in `6_finish.rpt`, so there are two of five. DOUT takes bits 9 to 1 from the P
  plates, which hold their complement until the last decision, and the result
  register is gone. The arming and idle states moved into the cycle register.
  The controller has 27 flip-flops in place of 39 and 181 cells in place of 277,
  with 9 hold buffers that the flow added for the DOUT capture.
- **Preamp woken after hold entry.** With the enable rising on the falling edge in
  cycle 1, with the SAMPLE fall, the preamp current started 2 to 4 ns after the
  switch had opened, and the input pair drew its channel charge from the held
  plates. The held difference at the first comparison shrank by 0.35% (-847.1 mV
  for -850.1 mV at the pins), and `sampled_differential` read 1.48 LSB against its
  0.5 LSB at tt (`adc_dc`, tt, on the four drawn blocks then extracted). The
  codes moved inwards by one or two, and the INL at the eight inputs fell from
  0.227 to 0.036 LSB, because the off-state input capacitance is flat against the
  TOP difference (within 1.5 fF over +-1 V in the model's sweep, against 15 fF with
  the preamp on). The model with the preamp off at sampling gave inl_systematic of
  0.050, 0.042 and 0.067 LSB at tt, slow_cold and fast_hot, against 0.315 LSB at
  fast_hot with it on (the sign-off run on d4caf80). We did not take it, because the own row that holds the sampled
  difference to 0.5 LSB cannot tell this charge from a sampling error. The enable
  now rises on the rising edge that starts cycle 1, half a clock before the SAMPLE
  fall, so the input source supplies that charge, and falls on the falling edge in
  cycle 11 with the last decision. The preamp is off for 1.5 of every 12 clocks
  (`sampled_differential` 0.063 LSB at tt). An enable from the falling edge in
  cycle 0 gave the same figure for about 1.8 uW more.
- **Comparator bench after a wake.** With the preamp woken only after the first,
  flushing latch edge, 15 of 30 mismatch seeds stopped with "decision outside its
  clock phase": the latch flushed on equal preamp outputs and took the state of
  its own offset, so half the seeds already held Q high and the resolve run saw no
  rising edge. The bench now has the preamp on for the flushing edge, off just
  after it, and woken again half a clock before the deciding edge. All 30 seeds
  then ran, with the offset within 0.02 mV a seed of the earlier record.
- **Preamp pulsed for each decision.** Not tried. The preamp settles to 0.4% of its
  gain in about 10 ns at slow_cold after a wake (a scratch deck of the preamp and
  latch, 1 mV in), and each decision has 20.8 ns after its DAC move. It would need
  an off edge about 2 ns after each latch clock, which no clock edge gives.
- **Power window.** The window moved to a quarter clock after the falling edge of
  cycle 0, so that it holds the VALID fall as well.

## Run time and solver tolerance

- **One eight-input run took 194 CPU seconds at tt**, over the plan's three CPU
  minutes, with `reltol=1e-4`. With the default `reltol` (1e-3) and gear
  integration it took 88 s and gave the same eight codes, and the converter
  benches first ran at the default.
- **The solver tolerance alone moved a code (review finding R12).** At 1e-3 the
  start-up input gave 669 668 668 668. The converter benches now run at
  `reltol=1e-4` and print the smallest comparator residue of their conversions.
  One `adc_dc` set at fast_hot, rerun at 1e-5 from the same run folder, gave the
  same eight codes (63 to 960). The smallest residue, 0.23 LSB at the fourth
  decision of the fifth input, was 0.2297 LSB at 1e-4 and 0.2298 LSB at 1e-5, and
  the sampled differential 0.046 and 0.050 LSB. The 1e-5 run took 11.4 CPU
  minutes, against 4 to 5 for an `adc_dc` run at 1e-4 (read from `ps` during the
  mismatch runs).
- **Start-up input off its code centre.** At 0.301 V the start-up input gave
  code 670 with its last two residues at +0.32 and -0.65 LSB; it moved to
  0.30132 V. The mended switch and preamp then moved the code edges, and the
  residues there were +0.81 and -0.16 LSB, so it moved again, to 0.30069 V
  (smallest residue 0.48 LSB at tt). The supply inputs stayed where they were:
  the last residues of their clean conversions are -0.53, -0.51 and -0.50 LSB.
- **The start-up input had 0.023 LSB of margin at slow_cold.** At 0.30069 V the
  three corners put it at 670.50 (tt), 669.98 (slow_cold) and 670.94 (fast_hot):
  their gains differ by up to 0.5%, which spreads a large input over one LSB. Near
  mid-scale they agree, and at 0.0596 V the positions from `adc_dc` give 543.48,
  543.39 and 543.56. The smallest residue of `adc_powerup` is now 0.46, 0.40 and
  0.45 LSB at tt, slow_cold and fast_hot.
- **ngspice cuts trtol to 1 in every deck with d_cosim** ("Reducing trtol to 1 for
  xspice 'A' devices"), which only shortens the analog time steps. An `adc_dc` run
  at tt spent 303 of its 343 CPU seconds in device evaluation over 110,015 time
  points, 35,126 of them rejected. With `set xtrtol=7` (SPICE's own default) it
  took 206 s and with 3, 257 s. The eight codes stayed the same and the 80
  comparator residues moved by at most 0.018 LSB (0.006 LSB at 3). The converter
  benches with d_cosim now run at 7.
- **The start-up bench converted a fourth time** that no row read. It now stops
  after the third conversion.
- **`adc_power` ran past its 20-minute time-out.** On this machine one run at tt
  took 22.5 minutes at reltol 1e-4 (run folders of `signoff sim`, beside three
  other runs). The first 150 ns alone took 290 s on the tree of a67b7d1 and on
  the drawn blocks alike, so the drawn blocks did not cause it: 80% of the time is
  device evaluation of the 2,600 transistors of the routed controller. At 3e-4
  the runs took 14.3, 14.6 and 14.2 minutes at tt, slow_cold and fast_hot, with
  134.65 uW at tt against 134.94 uW at 1e-4 and the same reference code. The
  bench now runs at 3e-4 with a 30-minute time-out.
- **Bench order had no effect on the run order.** The `[[bench]]` entries were
  put longest first, but the sign-off starts runs in the order of the rows that
  read them. In the clean-clone CI run on 4e58885, `model`, `cdac_ac` and `adc_dc`
  started at 0 s, `adc_supply` at 367 s and its five seeds (an own row) from 544
  to 1093 s, and the rows ended after 1741 s. The row order is that of the
  specification's limits, which are locked, and at 191 CPU minutes on 8 cores no
  order would end much before 24 minutes.
- **`adc_supply` at reltol 3e-4 stopped.** A run at tt (scratch copy, 2a16260)
  ended with "timestep too small" at 2.80 us, in the tenth conversion. The supply
  bench stays at 1e-4, and its eight runs are still half of the CPU time of CI.
- **The last three extractions cost 32% of CI.** With the driver, XL reset and
  decoupling extracted in every converter bench (clean-clone CI run on 5cb8d56),
  the rows held, but a CI run took 253 CPU minutes against 191: `adc_dc` 467 to
  573 s a run against 367 to 407 s, `adc_supply` 904 to 1080 s against 646 to
  764 s, the model 179 to 199 s against 100 to 110 s (its last 15 minutes shared
  the machine with the next CI run). Magic extracts each gate
  finger as a device, so the drivers carry 36 devices a side against 20 in the
  schematic and the decoupling 32 against 2 in its earlier schematic (16 in the
  one that matches the layout). The converter benches take those three from their
  schematics until the run is cheaper. (The two CI runs had two loads; side by
  side the cost was 19%, and the benches take all seven extractions again.)
- **A longer largest step saved nothing.** `adc_dc` at tt with the largest time
  step at 3 ns in place of 1 ns (a scratch copy, run beside the unchanged bench on
  the same machine) took 310 s against 319 s, with the same eight codes and the
  sampled differential moved from 0.047 to 0.062 LSB at the upper input: the
  clock and DAC edges set the step, not the bound. The bound stays at 1 ns.
- **All seven leaves extracted, counted with `rusage all`.** On the tree of 8586dd7 with the
  driver, XL reset and decoupling extracted (a scratch copy of each deck with
  `rusage all` after `tran`, run through `signoff sim ... --samples 0 -j 1`):
  `adc_dc` 160,388 iterations and 60,199 time points (20,168 rejected) at tt,
  160,247 and 58,478 (19,586) at slow_cold, 164,618 and 63,013 (21,425) at
  fast_hot, 1,305 equations; `adc_supply` at tt 343,619 and 134,097 (44,361),
  1,329 equations; `adc_powerup` 72 to 76 thousand iterations at each corner.
  Codes 64 to 959 at tt, supply 508, 512 and 516 with no shift, start-up 543
  three times at each corner. `adc_power` at tt took 567 s beside three other
  runs, within its 30 minutes, at 134.64 uW.
- **Where the time points go.** A scratch run of `adc_dc` at tt that saved every
  node voltage put 45% of the accepted points within 3.5 ns after a clock edge
  (the clock buffer, the controller's outputs 1.2 ns later, the latch and the
  drivers; median step 22 to 33 ps) and 55% in the rest of each half period
  (median about 100 ps). There VDD rings at about 500 MHz for some 12 ns (1 nH and
  1 ohm into 100 pF whose series resistance no model carries), and through the
  well junctions (34 and 56 fF to VDD in that run) it moves the switch's body and bottom nodes
  by 0.1 to 0.3 mV about 0 V. A truncation estimate per node voltage names those
  two nodes at most of the tail points. Their charges are tiny, so `chgtol` sets
  their tolerance, and a larger one cuts the count at once: 2e-14 by 15%, 4e-14 by
  30%, 1e-13 by 45%.
- **No solver setting was kept.** Each one that cut the count moved the samples of
  the outer inputs (the first comparison of their conversions) by more than the
  0.02 LSB allowed, and away from a gear run at reltol 1e-5, which at fast_hot
  lies 0.022 LSB outside the gear run at 1e-4 while they lie 0.046 to 0.050 LSB
  inside it. Trapezoidal integration took 23 to 25% fewer iterations in `adc_dc`
  and `adc_supply` with no code moved, but moved a residue by 0.036 LSB at
  fast_hot; with `xmu` 0.4, 30% fewer and 0.031 LSB; `chgtol` 2e-14, 15% fewer and
  0.025 LSB at fast_hot; 4e-14 and 1e-13, 30% and 45% fewer and 0.043 and 0.044 LSB
  at tt. `maxord=3` changed no count, and 200 ps bridge edges in place of 100 ps
  cost 0.9% more iterations.
- **The decoupling's series resistance would cut a third.** With the estimate of
  `blocks/decap.sp` (3.5 ohm on VDD, 4 ohm on VREF) in series with the
  decoupling, in a scratch copy of the core, the VDD ring dies within a few ns:
  `adc_dc` took 31 to 32% fewer iterations and 41 to 43% fewer time points at
  every corner, `adc_supply` 40% and 50% fewer at tt, with the same codes and the
  residues within 0.020 LSB. But the ripple on the chip's VDD moves, 1.1 to
  2.9 mV clean and 70.8 to 48.6 mV in the square-wave phase, so it changes what
  the supply row judges and is not taken here.
- **Clean-clone CI with every leaf extracted.** `.ci/run` on a clean clone of
  445e813 ended green in 35.7 minutes on 8 cores, with `pitsa` holding its 46 rows
  in 1748 s and its five faults in 297 s. Another whole `signoff run` of `pitsa`
  shared the machine for most of that time, so the figure is not one of CI alone.
  The same run on a clean clone of db07c7a (documents and comments changed only),
  alone on the machine, took 22.9 minutes, the rows 1097 s and the faults 198 s,
  with every figure the same.
