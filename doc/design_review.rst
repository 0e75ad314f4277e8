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
       loaded array (row ``cpm_ratio``). The model bench is not built yet.
   * - R3
     - One drawn Ca cannot hold both capacitor corners: 0.42 LSB at slow_cold and
       0.51 LSB at fast_hot with C_pL = 30 fF and 10 fF of fixed coupling.
     - Serious
     - Ca is matched part by part: a MIM part of 32/31 unit and a metal part for
       the fixed share of C_L over 31 (``blocks/ca_sizing.py``).
     - Not covered yet. The schematic's ``cparasitic`` scales with the cap corner,
       so only the drawn and extracted array (``dnl_systematic`` at the corners)
       can show it. Listed in ``signoff/pending``.
   * - R4
     - Four lumped parameters cannot carry per-bit couplings. 0.3 fF from one MSB
       bottom plate to TOP moves DNL by 0.17 LSB.
     - Serious
     - The model takes each bottom-plate net's capacitance to TOP and to XL from
       AC runs. TOP and XL straps stay off other units' Metal5.
     - Not covered yet: the model and the drawn array are pending.
   * - R5
     - d_cosim draws no supply current, so the power row would leave out 20 to
       35 uW of logic.
     - Serious
     - ``adc_power`` prints only the analog part until the routed controller runs
       on the kit's cell transistors.
     - Row ``power`` stays pending with that reason (analog part 80.7 uW at tt).
   * - R6
     - If reset leaves SAMPLE high, the boost capacitor never charges and the
       first sample is lost.
     - Minor
     - Reset forces SAMPLE and CMP_EN low and the sampling code. Two clocks after
       reset release only arm the controller.
     - ``adc_powerup`` starts from 0 V on every supply (row ``startup``). The
       Icarus reset test is not built yet.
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
     - Not built yet. ``comparator`` prints the noise estimate on its own.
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
     - ``rtl/sar_ctrl.sv``. The self-checking logic bench that will hold the
       timing is not built yet.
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
