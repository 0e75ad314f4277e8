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

## Comparator

- **A few millivolts of latch hysteresis.** The NAND latch loaded the two latch
  nodes differently with the held state. An inverter pair on each node now buffers
  the NAND latch, and the trip point sits within 0.3 mV.
- **Noise estimate 335 uV at tt** with only the latch on the preamp outputs. A
  20 fF cap_cmim on each output limits the noise bandwidth, which gives 200 to
  260 uV with the pole still under 0.67 ns.
- **Empty AC and noise vectors.** A `.save` line limited what `.noise` kept. AC and
  noise now keep every vector, and `save` is issued only before the transients.

## DAC drivers

- **BL4 to BL3 move took 9.4 ns at slow_cold** with the LSB half drivers scaled
  down from the MSB half. BL4 carries the same 1.19 pF as BM4, so BL4 and BL3 now
  match BM4 and BM3. The worst move settles in 6.6 ns.
- **Driver current over its share.** Both sides draw about 18 uW from VREF at
  2 MS/s against 12 uW in the plan's power budget. The cause is conventional
  switching of the full LSB half. It is well inside the 400 uW row and stays as it
  is in the first cut.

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
- **Clean ripple window overlapped the previous burst.** The window now runs from
  about 10 ns before sampling to the last decision of a clean conversion.
- **First start-up code one LSB off at 0.300 V.** The input sat on the 668/669
  edge at tt, and the looser solver tolerance alone gave 669 668 668 668. The
  input moved to 0.301 V, off the edge, where all four codes agree.

## Run time

- **One eight-input run took 194 CPU seconds at tt**, over the plan's three CPU
  minutes, with `reltol=1e-4`. With the default `reltol` (1e-3) and gear
  integration it takes 88 s and gives the same eight codes, with the TOP and XL
  extremes within 4 mV. The converter benches use the default tolerance.
