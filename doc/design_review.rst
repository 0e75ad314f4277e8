PITSA design review
===================

The plan was reviewed before design work by reviewers who had no part in it and
read only the requirements and the plan. Each finding came with a failing case.
The table keeps the findings, the fix taken into the plan, and the run that
covers each today. A finding whose run does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - XL sampled at the input swings to -0.52 V and +1.72 V at the bit-3 trial for
       -0.85 V at tt. The XL switch junction forward-biases (about 11 LSB on TOP)
       and the N-side device sees 1.72 V.
     - Serious
     - XL no longer samples. ``xl_reset`` holds it at the rail of its own LSB plates
       (VSS on P, VREF on N), so the codes are unchanged.
     - ``adc_dc`` prints the TOP and XL extremes at every corner. ``bootstrap``
       holds the worst terminal-pair voltage of every device in ``bootstrap_sw``
       and ``xl_reset`` to 1.5 V (row ``device_voltage``).
   * - R2
     - The switches, the preamp input and the routes were missing from C_pL, C_pM,
       Ca and the agreement row (0.13 to 0.23 LSB on XL, most of the 8% on TOP).
     - Serious
     - The loaded array (switches with junction areas, preamp input, wire
       estimates) sizes Ca and feeds the model. The unit is 7 x 7 um. C_pM has a
       budget by term and the preamp gain is held at 4 to 5.
     - ``cdac_ac`` prints C_pM by term, ``cpl_ff``, ``cu_ff`` and ``ca_ff`` on the
       loaded array (row ``cpm_ratio``). The ``model`` bench takes every
       capacitance of the model from AC runs of the same loaded array with the
       extracted ``cdac_half`` at each corner.
   * - R3
     - One drawn Ca cannot hold both capacitor corners: 0.42 LSB at slow_cold and
       0.51 LSB at fast_hot with C_pL = 30 fF and 10 fF of fixed coupling.
     - Serious
     - Ca is matched part by part: a MIM part of 32/31 unit and a metal part for
       the fixed share of C_L over 31 (``blocks/ca_sizing.py``).
     - ``cdac_ac`` prints ``ca_dnl_lsb``, 31 (C_L - 31 Ca) / (C_L + Ca), on the
       extracted array with its loads, held to 0.25 LSB at every corner by the own
       row ``ca_step``, and the model's rows ``dnl_systematic`` and
       ``inl_systematic`` at slow_cold and fast_hot.
   * - R4
     - Four lumped parameters cannot carry per-bit couplings. 0.3 fF from one MSB
       bottom plate to TOP moves DNL by 0.17 LSB.
     - Serious
     - The model takes each bottom-plate net's capacitance to TOP and to XL from
       AC runs. TOP and XL straps stay off other units' Metal5.
     - The drawn array keeps TOP and XL straps over their own half only
       (``layout/cdac_half.py``). The ``model`` bench drives each bottom-plate
       net in turn and solves the two top-plate nodes with every c_iT and c_iX.
       Row ``model_agreement`` compares its max DNL with the DNL of bit weights
       from a transient of the same array with ``cdac_driver``. The planted
       fault ``b0_route_on_top`` (4 fF from B0 to TOP) moves ``dnl_systematic``
       to 1.7 LSB while ``ca_step`` does not move.
   * - R5
     - d_cosim draws no supply current, so the power row would leave out 20 to
       35 uW of logic.
     - Serious
     - ``adc_power`` runs the routed controller as the kit's cells
       (``flow/sar_ctrl_cells.sp``, typed out by ``flow/cells_netlist.py`` with
       the routed wire loads) in place of d_cosim, from the same VDD.
     - Row ``power``. Own row ``routed_netlist_current`` holds the committed
       netlist to the one typed out of the routed result in the same run.
   * - R6
     - If reset leaves SAMPLE high, the boost capacitor never charges and the
       first sample is lost.
     - Minor
     - Reset forces SAMPLE and CMP_EN low and the sampling code. Two clocks after
       reset release only arm the controller.
     - ``adc_powerup`` starts from 0 V on every supply (row ``startup``). The
       Icarus reset test ``tb/sar_ctrl_reset_tb.sv`` asserts reset at power-up
       and in each of the 24 clock phases of a conversion (row ``logic_reset``),
       and the logic bench checks at least one clock with SAMPLE low after each
       reset (row ``logic_bench``).
   * - R7
     - At exactly 0 V the first decision has no input, so a disturbance moves the
       supply row's code by 2.
     - Minor
     - The supply row converts the centre of code 512 (+0.9 mV), with inputs on
       either side of mid-scale added (case C3).
     - ``adc_supply`` (row ``supply_square_wave``).
   * - R8
     - A forced 50 ps step takes one run to about 6 CPU minutes, and 1 nH on VDD
       with under 1 pF rings at 5 to 9 GHz.
     - Minor
     - Natural time steps (the converter benches limit the step to 1 ns, the
       block benches to no less than 0.1 ns) and
       100 pF of MOS decap on VDD.
     - The README records the CPU seconds of one ``adc_dc`` run at tt.
   * - R9
     - The model bench cannot take the comparator noise from another bench.
     - Minor
     - The model bench lists the preamp and runs ``.noise`` itself.
     - The ``model`` bench runs ``.noise`` on the preamp with its latch in its
       own deck at each corner (stretch row ``sndr_nyquist``). ``comparator``
       prints the same estimate on its own.
   * - R10
     - Through 25 ohm, VREF settled within 15 ns only for 60 to 170 pF of decap.
     - Minor
     - The bench reference is 10 ohm and 1 nH, which widens the window to about
       30 to 300 pF. The decap is 100 pF.
     - ``driver`` at every corner (rows ``driver_settling`` and
       ``reference_error``).

A second reading of the plan found three more cases. All three held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - A converter stuck at one code passes the conversion rows, because the
       endpoint line through two equal outer codes is flat and every code lies
       on it.
     - Serious
     - ``adc_dc`` also prints ``outer_code_error_lsb``, the distance of the outer
       codes from 57 and 967, set to 1024 when they are not in rising order.
       ``adc_supply`` and ``adc_powerup`` print the distance of their reference
       codes from the expected ones.
     - Rows ``endpoint_codes``, ``supply_reference`` and ``startup_reference`` of
       ``signoff/pitsa.toml``, and ``tests/test_endpoint.py``.
   * - C2
     - SAMPLE fell on the clock edge that starts the MSB comparison. A 1 MHz full
       swing input moves 3 LSB in the 1 ns that the latch can see early, which
       gives 511 in place of 515.
     - Serious
     - SAMPLE now falls on the falling clock edge inside cycle 1, 20.8 ns before
       the first comparison. SAMPLE rises on the falling edge in cycle 11, so
       tracking keeps two clocks (83 ns).
     - ``rtl/sar_ctrl.sv``. The self-checking logic bench checks that SAMPLE
       falls on the falling edge inside cycle 1 of every conversion (row
       ``logic_bench``).
   * - C3
     - The supply row's input at +0.5 LSB hides a disturbed MSB decision (a move of
       one code), and an unaligned square wave can miss the sensitive instants.
     - Minor
     - ``adc_supply`` converts three inputs around mid-scale and steps the wave's
       edges across the sampling instant and every comparison, in both polarities,
       and prints the largest shift.
     - ``adc_supply`` (rows ``supply_square_wave`` and ``supply_reference``). On
       the schematic without mismatch the two sides are alike, so a supply step is
       common mode and no code moved, even with a 150 mV wave in a scratch run.
       Row ``supply_square_wave_mismatch`` runs the same bench with five fixed
       mismatch seeds at tt, where the largest shift is 1 LSB.

Review of the first circuit
---------------------------

A review of the netlists and of the ``adc_dc`` waveforms at fast_hot and
slow_cold found R11 and R12. H1 to H4 were found while mending them, in the runs
at the crossings of the supply, temperature and passive ranges (``make
crossings``, ``doc/crossings.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R11
     - The sampling switch pulled its input down at hold entry: at fast_hot with
       -0.85 V in, VINN fell from 1.025 V to about 0.8 V within 0.3 ns, TOP took
       an input-dependent pedestal (-21.3 mV at 1.025 V, -9.9 mV at 0.175 V) and
       TOP_P - TOP_N was 838.8 mV for 850.0 mV at the pins.
     - Serious
     - The gate goes down first, kicked off through CTRL, and the bottom-node and
       well pull-downs wait for a delayed copy of SAMPLE_B. A 3.8 fF cross
       capacitor from the other side's TOP to the bottom node cancels the
       remaining input-dependent pedestal.
     - ``bootstrap`` with the partner switch at the complementary input (own row
       ``pedestal_difference``, at most 1 mV) and ``adc_dc`` (own row
       ``sampled_differential``, at most 0.5 LSB), every corner; the
       ``device_voltage`` rows.
   * - R12
     - The solver tolerance alone moved a code: at reltol 1e-3 the start-up input
       gave 669 668 668 668.
     - Serious
     - Converter benches at reltol 1e-4; each prints ``residue_min_lsb``, the
       smallest comparator residue of its conversions. The supply and start-up
       inputs sit at code centres found at 1e-4.
     - One ``adc_dc`` set at fast_hot at 1e-4 and 1e-5 (``doc/design_notes.md``,
       section on run time and solver tolerance); ``residue_min_lsb`` in every
       converter run.
   * - H1
     - 1.53 V on XGATEUP and 1.48 V on XTOINSTART at ss, 1.32 V and -20 C: the
       boost capacitor charged to VDD, CTRL lagged the bottom node at sampling
       start, and the bottom node rose above IN at hold entry.
     - Serious
     - The boost capacitor charges from VREF, and 20 fF from the bottom node to
       VSS halves its rise. Ron rises to at most 218 ohm.
     - Own row ``device_voltage_supply_ends`` (1.08 and 1.32 V at every corner)
       and the crossings.
   * - H2
     - The switch's off state is a latch that the hold entry sets. The AC
       operating point of ``cdac_ac`` found the other solution, gate up, at two
       crossings (cpm_ratio 0.63 and 2.0).
     - Minor
     - Transient benches enter the hold through a real SAMPLE edge. ``cdac_ac``
       sets the hold state by node sets. Since the gate hold-down of R13, gate
       down is the only state with SAMPLE low, and the node sets are only a
       start.
     - Own row ``cpm_ratio_supply_ends``; ``adc_powerup`` (row ``startup``).
   * - H3
     - The preamp gain left 4 to 5 at the supply ends of the corners (3.94 at
       fast_hot and 1.08 V, 5.05 at slow_cold and 1.32 V), after its bias already
       came from VREF.
     - Minor
     - The load resistors hang from VREF as well, so the gain no longer follows
       the supply, and they are 43 um long to centre it.
     - Own row ``preamp_gain_supply_ends``.
   * - H4
     - The kit's DRC deck did not flag a gap between two wide lines, nor a tie
       that reaches an N+ area only in part (rule LU.b).
     - Minor
     - ``layout/check_rules.py`` measures LU.b and the wide-metal spacing rules on
       the drawn array.
     - ``make rules`` in CI and ``tests/test_rules.py``.

Review of the model and the controller on the kit's cells
---------------------------------------------------------

A reading of the ``adc_power`` waveforms and of the model bench's bit-weight
transient at slow_cold and fast_hot found P1 to P5. P6 was found by planting
slips in a scratch copy of the controller.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - ``adc_power`` at slow_cold stopped at 573 ns (timestep too small) where a
       clock fall crossed the clock buffer's threshold after the step had grown to
       250 ps.
     - Minor
     - The time step is held to 0.2 ns. The row is set at tt, but the bench must
       run at every corner.
     - ``adc_power`` at all three corners outside CI (datasheet, power section);
       row ``power`` at tt in CI.
   * - P2
     - The window check of ``adc_power`` never ran, because ``tclk`` did not
       reach the control section and the failed ``let`` gave only a warning. The
       code read took a low DOUT bit for a failed measure.
     - Serious
     - ``tclk`` is passed. Each check starts from a failing value, and the period
       of the two SAMPLE rises is checked against 12 clocks.
     - Own row ``power_reference`` (the code of the power run).
   * - P3
     - The power window of the first conversion after reset held the preamp
       enable half a clock into it, so VREF read about 1.4 uW low at fast_hot.
     - Minor
     - The window runs from a quarter clock after the rising edge of cycle 0 to
       the same point of the next conversion.
     - Row ``power``.
   * - P4
     - Power at fast_hot is 170.0 uW against the plan's budget of 150 uW, because
       the routed controller takes 85.5 uW against about 30 uW in the budget.
     - Minor
     - The row is 400 uW at tt, where the converter took 135.4 uW. The
       controller's budget was set before it was synthesized, when it took
       65.3 uW with 39 flip-flops, a latch and 12 clock-tree buffers at 24 MHz.
       Since the power cut (design notes, "Power cut") it has 27 flip-flops,
       shared clock inverters, buf_1 clock buffers and a gated DOUT clock, the
       preamp is off for 1.5 of every 12 clocks, and the converter takes 125.8 uW
       at fast_hot.
     - ``adc_power`` at fast_hot outside CI (datasheet).
   * - P5
     - In the bit-weight transient, the inputs sampled to cross the B8 carry
       land 0.5 to 1.5 LSB from the comparison point at slow_cold, because the
       DAC's absolute level in the transient differs from the AC model by about
       0.4% in gain.
     - Minor
     - None. The weights come from the carry steps, which do not depend on
       where the carry is crossed, and the two DNL figures agree within 0.003 LSB.
     - Row ``model_agreement``.
   * - P6
     - The logic bench passes a controller that raises CMP_EN on the first clock
       after reset instead of the third.
     - Minor
     - CMP_EN's timing is the controller's contract: low in reset and idle,
       high from the rising edge that starts cycle 1 to the falling edge in
       cycle 11. The bench checks it before every rising and falling edge, and
       that it rises only on rising edges and falls only on falling edges.
     - ``logic`` (row ``logic_bench``). Scratch copies that raised it on the
       falling edge in cycle 1 or held it through cycle 11 gave 914 and 908
       failures.

Review of the finished specification
------------------------------------

A reading of the netlists, the flow's timing and the waveforms of ``bootstrap``,
``adc_dc`` and ``adc_power`` at tt, slow_cold and fast_hot found R13 to R15. D1 to
D4 were met while drawing the switch, the preamp and the latch and resimulating the
converter from their extraction, and D5 in the first mismatch run on the drawn
comparator.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R13
     - The switch woke with its gate boosted while SAMPLE was low: VDD up, the
       switch nodes at 0 V and VREF stepping up (a standby with the reference off).
       At fast_hot the gate ended 0.64 V above the bottom node and the switch drew
       129 uA from IN, because the CTRL latch has a second steady state with the
       gate up.
     - Serious
     - A cascoded pull-down from the gate to the bottom node, gated by RELEASE
       (XGATECAS, XGATEDN), so gate down is the only state with SAMPLE low.
     - Wake case in ``bootstrap`` (own row ``wake_gate``, at most 100 mV, both
       supply ends of every corner). The gate stays within 1 uV of the bottom
       node on the drawn switch. ``device_voltage`` and the pedestal rows hold.
   * - R14
     - The RTL's latch and AND gate on CMP_CLK became a generic latch and and2
       whose enable no timing check reached. Only clock skew kept a runt pulse off
       CMP_CLK as SAMPLE falls.
     - Serious
     - CMP_CLK is gated by the kit's clock-gate cell ``sg13g2_lgcp_1``,
       instantiated by name, with a behavioural model for Icarus and d_cosim. Its
       Liberty setup and hold checks time the enable.
     - ``flow`` (own rows ``clock_gate_cells``, ``gating_slack_slow``,
       ``gating_slack_fast``, and ``unconstrained_endpoints``, which fails on any
       unconstrained endpoint but the cmp_clk port). The planted fault
       ``generic_clock_gate`` brings the RTL latch back and fails
       ``clock_gate_cells``.
   * - R15
     - The model held the top-plate parasitic linear, so its INL (0.05 LSB) missed
       a bow of 0.2 to 0.3 LSB that the transistor converter shows at the eight
       inputs. The preamp's input charge falls away from balance.
     - Minor
     - The model sweeps TOP_P - TOP_N from -1 to +1 V on the loaded array, takes
       the capacitance of everything on each TOP at each point, and solves the held
       charge with it, so its gain error and INL come from the large-signal curve.
       ``adc_dc`` places each input within its code from its last two residues.
     - Own row ``eight_input_inl`` (``adc_dc``, at most 0.5 LSB, every corner).
       The model prints its INL at the same eight inputs, and the datasheet sets
       the two side by side.
   * - D1
     - The start-up input sat 0.023 LSB from a code edge at slow_cold, because
       the three corners' gains spread its position over one LSB at 0.30 V.
     - Minor
     - The start-up input is 0.0596 V, where the corners' gains move it by 0.1 LSB
       at most.
     - ``adc_powerup`` prints ``residue_min_lsb`` at every corner.
   * - D2
     - The switch's p-well junctions were estimated at 12 fF and 3 fF. The drawn
       wells were read as 33 and 57 um^2, 34 and 56 fF by the kit's isolbox device
       (62.9 and 98.1 um^2, 60 and 92 fF, since D6).
     - Minor
     - The level above carries the junctions at the drawn sizes. The extraction
       does not give them.
     - ``bootstrap`` and every converter bench.
   * - D3
     - The first extraction of the latch had 0.2 to 0.46 mV of offset from one
       crossing of the cross-coupled nets, because Magic couples each edge to the
       nearest edge on its metal up to 8 um away.
     - Minor
     - Two crossings, the second turned round, so each net crosses over once and
       under once; the clock runs outside the core.
     - ``strongarm`` (row ``latch_resolve_time``) and the comparator offset in
       ``make mismatch``.
   * - D4
     - The extracted preamp's gain is 0.4 to 1.1% below the schematic's, 4.016 at
       fast_hot against the lower limit of 4, from the input devices drawn as two
       halves and the heads of the split resistors.
     - Minor
     - None. The gain rows hold on the extraction at every corner and at the
       crossings of the ranges (4.13 to 4.73).
     - Rows ``preamp_gain_low`` and ``preamp_gain_supply_ends`` (``comparator``),
       ``preamp_gain`` (``preamp``), and ``make crossings`` (``doc/crossings.md``).
   * - D5
     - The input positions of ``adc_dc`` stopped the bench on 13 of 30 mismatch
       seeds, one of them among the five seeds of ``eight_inputs_mismatch``: the
       post held each last residue within 1.5 DAC steps of zero, while the
       comparator's offset moves every residue by up to 4.5 steps.
     - Serious
     - The post holds each residue within 1.5 steps of the centre of all eight,
       which the offset does not move. Where the residues do not fit the codes,
       it prints the code figures and leaves out only the positions, so a broken
       converter still fails ``eight_inputs_typical``.
     - ``tests/test_endpoint.py`` (a common offset of 3.4 steps passes, one input
       shifted by 2.5 steps fails, unfitting residues leave the code figures),
       ``make mismatch`` (``doc/mismatch.md``, 30 of 30 seeds placed) and the
       planted fault ``swapped_bottom_plates`` in ``signoff run``.

Review of the drawn front end
-----------------------------

A reading of the netlists of the switch, the preamp and the latch against their
extractions, and of ``adc_dc``, ``bootstrap``, ``model`` and ``cdac_ac`` at slow_cold
and fast_hot with their waveforms, found R16 to R18. D6 was met while mending R16.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R16
     - The boost node's n-well (XCHARGE, XGATEUP, XCTRLUP, 12.7 um^2 and 15.7 um
       of perimeter) has a junction to the substrate that neither the extraction
       nor the level above carried. 10 fF on the boost node moved Ron at
       slow_cold from 237.3 to 242.7 ohm, and about 274 ohm was expected at
       slow_cold with fast passives.
     - Minor
     - BOOST is a port of ``bootstrap_sw``, and 10 fF from it to VSS (the kit's
       n-well to substrate junction at the drawn size, 1.0 V) stands wherever the
       switch is placed.
     - Row ``ron`` (``bootstrap``, every corner) and the switch's own ``ron`` row;
       the crossing record ``doc/crossings.md`` (274.0 ohm worst, at slow_cold
       with fast passives).
   * - R17
     - The switch's timing comments came from its schematic (RELEASE at 0.4 V in
       0.43 and 1.3 ns), while the extraction gives 0.53 and 1.60 ns.
     - Minor
     - The comments of ``blocks/bootstrap_sw.sp`` are taken from ``adc_dc`` on
       the extracted switch at fast_hot and slow_cold.
     - No row. The figures are in the design notes ("Switch and comparator
       layout").
   * - R18
     - The offset record called 4.98 mV of sigma on the extraction against
       3.81 mV on the schematics a rise, from 30 seeds each. A ratio of 1.31 or
       more comes up with p near 0.15 between two such sets.
     - Minor
     - The record says so. More seeds were not run.
     - ``make mismatch`` (``doc/mismatch.md``).
   * - D6
     - The switch's p-well junctions were estimated at 34 and 56 fF from the
       inner boxes, but the kit's isolbox device takes its outer size. The drawn
       wells are 62.9 and 98.1 um^2, 60 and 92 fF.
     - Minor
     - The level above and the switch benches carry 60 and 92 fF.
     - ``bootstrap`` and every converter bench.
