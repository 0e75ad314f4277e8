# PITSA datasheet

PITSA is a 10-bit, 2 MS/s fully differential successive-approximation ADC hard
macro for IHP SG13G2, shared by a group of image-sensor columns. Each side has a
split capacitor DAC of 7 x 7 um cap_cmim units: a 5-bit MSB half on the sampling
top plate, a 5-bit LSB half on its own top plate and an attenuation capacitor
between them, sized from the extracted parasitics of the loaded array. A
bootstrapped switch samples each input on its top plate, inverter drivers switch
the bottom plates between VREF and VSS, and a resistively loaded preamp with a
StrongARM latch makes the ten decisions. The SAR controller is synthesized logic
on the kit's standard cells.

Unless a table says otherwise, the figures below come from the whole sign-off
run of `.ci/run` on a clean clone of commit 445e813 (`signoff run
signoff/pitsa.toml`, which ended SIGNOFF PASS), and each names its source. Every
converter bench and the model simulate all seven leaf blocks (the sampling
switches, the DAC arrays, the drivers, the XL resets, the preamp, the latch and
the decoupling) from their extracted layouts, and the tables say "drawn blocks"
for that. The model takes its parameters from the same netlists at the same
corner.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, shared with the column logic |
| VREF | supply | 1.0 V reference, also the supply of the DAC drivers, the preamp and the boost capacitors |
| VSS | ground | |
| VINP, VINN | analog in | differential input, common mode 0.6 V |
| CLK | in | 24 MHz conversion clock, into a kit clock buffer |
| RST_N | in | asynchronous assert, released on a rising clock edge by the outside logic |
| START | in | held high for continuous conversion at 2 MS/s |
| DOUT[9:0] | out | result, offset binary, 512 just above zero input |
| VALID | out | high for one clock when DOUT is new |

## Operating conditions

| quantity | range | note |
|---|---|---|
| VDD | 1.08 to 1.32 V | through 1 ohm and 1 nH in every bench, with 100 pF of MOS decoupling on chip |
| VREF | 1.0 V | through 10 ohm and 1 nH, 100 pF on chip |
| temperature | -20 to 85 C | |
| clock | 24 MHz, 1 ns edges | 12 clocks a conversion |
| input source | 300 ohm a side | |
| input range | +-0.85 V differential, tested | full scale is +-VREF times the top-plate gain, about +-0.97 V |

The corners of the sign-off are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C,
resistors, capacitors and bipolars at wcs) and fast_hot (ff, 1.32 V, 85 C, bcs).

## Conversion timing

| cycle | action |
|---|---|
| 11 of the previous conversion, falling edge | SAMPLE rises, the DAC returns to the sampling code (DACP = 10_0000_0000), DOUT and VALID are registered |
| 0 to 1 | tracking for two clocks (83 ns), XL held at the rail of its own LSB plates |
| 1, rising edge | CMP_EN rises and the preamp wakes, so that the input source supplies its input charge |
| 1, falling edge | SAMPLE falls, 20.8 ns before the first comparison |
| 2 to 11 | CMP_CLK pulses once a cycle. The latch decides while CLK is high, the decision is registered on the falling edge and the next trial bit is set, and the DAC settles in the low half |
| 11, falling edge | the last decision is registered and CMP_EN falls, so the preamp is off for 1.5 of every 12 clocks |

After reset is released the controller arms for two clocks with SAMPLE low, so
the boost capacitors are charged before the first sample. DOUT changes on the
falling clock edge, half a clock before the rising edge on which the column logic
reads it. The routed controller's timing assumes the latch output within 6 ns of
the CMP_CLK rise and leaves 15 ns of the low half to the DAC.

## Transfer

The code rises with VINP - VINN. Accuracy is taken against the endpoint line
through the codes of the outer inputs, and offset and gain error are given apart,
untrimmed. The gain error is set by the charge held on TOP against the DAC
capacitance: the DAC steps divide over C_dac and everything else on TOP, while the
input is sampled on TOP alone.

| corner | offset, adc_dc | gain error, adc_dc | offset, model | gain error, model |
|---|---|---|---|---|
| tt | 0.00 LSB | +2.83% | +0.001 LSB | +2.80% |
| slow_cold | 0.00 LSB | +2.60% | +0.003 LSB | +2.57% |
| fast_hot | 0.00 LSB | +3.06% | -0.001 LSB | +3.07% |

`adc_dc` converts eight inputs from -0.85 to +0.85 V on the transistors with the
drawn blocks extracted, takes offset and gain error from the endpoint line through
its outer codes, and places each input within its code from its last two
comparator residues. The model takes offset and gain error from the line through
its first and last code transitions. It solves the held TOP charge with the
capacitance of everything on each TOP against the TOP difference, from a sweep of
-1 to +1 V at the same corner, so the preamp's input charge, which falls away from
balance, bends its transfer as it bends the converter's.

The INL at the eight inputs, against the line through the outer two, in LSB:

| input (V) | tt, adc_dc | tt, model | slow_cold, adc_dc | slow_cold, model | fast_hot, adc_dc | fast_hot, model |
|---|---|---|---|---|---|---|
| -0.850 | 0 | 0 | 0 | 0 | 0 | 0 |
| -0.607 | -0.114 | -0.133 | -0.014 | -0.019 | -0.236 | -0.227 |
| -0.364 | -0.226 | -0.208 | -0.034 | -0.054 | -0.251 | -0.238 |
| -0.121 | -0.206 | -0.190 | -0.227 | -0.219 | -0.165 | -0.150 |
| +0.121 | +0.205 | +0.162 | +0.180 | +0.171 | +0.175 | +0.133 |
| +0.364 | +0.177 | +0.179 | +0.031 | +0.038 | +0.254 | +0.233 |
| +0.607 | +0.116 | +0.117 | +0.015 | +0.018 | +0.235 | +0.230 |
| +0.850 | 0 | 0 | 0 | 0 | 0 | 0 |

The two agree within 0.043 LSB at every input and corner. The largest part of the
shape is a rise of about 0.4 LSB between the two middle inputs, where the held
TOP difference passes through balance. The benches share no results, so no row
compares them. The own row eight_input_inl holds the converter's figure to at most
0.5 LSB.

## Specification rows

The limits are the specification's. Rows marked own are the project's additions.
The figure is the worst over the corners, or over the five mismatch seeds at tt
where the row says so. "Drawn blocks" means the switches, the preamp, the latch
and the arrays from their extraction and the rest from the schematics. The model's
rows take their parameters from the same netlists simulated at the same corner.

| row | limit | figure | where | source | bench |
|---|---|---|---|---|---|
| dnl_systematic | at most 0.5 LSB | 0.063 LSB | fast_hot | model, drawn blocks | `model` |
| inl_systematic | at most 1 LSB | 0.314 LSB | fast_hot | model, drawn blocks | `model` |
| dnl_mismatch_3sigma | at most 1 LSB | 0.441 LSB | tt, 500 arrays | model, drawn blocks | `model` |
| model_agreement | at most 0.15 LSB | 0.0021 LSB | fast_hot | model against transistor bit weights, drawn blocks | `model` |
| sndr_nyquist (stretch) | at least 58 dB | 60.3 dB | tt | model, drawn blocks, noise an estimate | `model` |
| cpm_ratio | at most 0.08 | 0.0300 | fast_hot | drawn blocks | `cdac_ac` |
| eight_inputs_typical | at most 2 LSB | 0.71 LSB | tt | drawn blocks | `adc_dc` |
| eight_inputs | at most 4 LSB | 0.71 LSB | tt, slow_cold | drawn blocks | `adc_dc` |
| eight_inputs_mismatch | at most 4 LSB | 0.86 LSB | tt, 5 seeds | drawn blocks | `adc_dc` |
| supply_square_wave | at most 1 LSB | 0 LSB | every corner | drawn blocks | `adc_supply` |
| startup | at most 1 LSB | 0 LSB | every corner | drawn blocks | `adc_powerup` |
| power | at most 400 uW | 99.5 uW | tt | drawn blocks, routed controller on kit cells | `adc_power` |
| logic_bench | 0 failures | 0 | no corner | RTL in Icarus | `logic` |
| logic_reset | 0 unknown bits | 0 | no corner | RTL in Icarus | `logic` |
| setup_slack_slow, setup_slack_fast | at least 0 ns | 4.12 ns, 5.00 ns | slow and fast Liberty, 5% derate | routed controller | `flow` |
| hold_slack_slow, hold_slack_fast | at least 0 ns | 0.375 ns, 0.142 ns | slow and fast Liberty, 5% derate | routed controller | `flow` |
| route_violations | 0 | 0 | | routed controller | `flow` |
| routed_netlist_current (own) | 0 lines | 0 | | routed controller | `flow` |
| unconstrained_endpoints (own) | 0 | 0 | both Liberty corners | routed controller | `flow` |
| clock_gate_cells (own) | at least 3 | 3 | | routed controller | `flow` |
| gating_slack_slow, gating_slack_fast (own) | at least 0 ns | 19.33 ns, 20.10 ns | slow and fast Liberty, 5% derate | routed controller | `flow` |
| endpoint_codes (own) | at most 40 LSB | 9 LSB | slow_cold | drawn blocks | `adc_dc` |
| eight_input_inl (own) | at most 0.5 LSB | 0.254 LSB | fast_hot | drawn blocks | `adc_dc` |
| sampled_differential (own) | at most 0.5 LSB | 0.092 LSB | slow_cold | drawn blocks | `adc_dc` |
| supply_square_wave_mismatch (own) | at most 1 LSB | 0 LSB | tt, every one of 5 seeds | drawn blocks | `adc_supply` |
| supply_reference (own) | at most 8 LSB | 0 LSB | every corner | drawn blocks | `adc_supply` |
| startup_reference (own) | at most 40 LSB | 0.90 LSB | every corner | drawn blocks | `adc_powerup` |
| power_reference (own) | at most 8 LSB | 2.6 LSB | tt | drawn blocks, routed controller on kit cells | `adc_power` |
| ca_step (own) | at most 0.25 LSB | 0.0063 LSB | fast_hot | drawn blocks | `cdac_ac` |
| cpm_ratio_supply_ends (own) | at most 0.08 | 0.0300 | fast_hot, 1.08 V | drawn blocks | `cdac_ac` |
| ron (own) | at most 300 ohm | 242 ohm | slow_cold | drawn blocks | `bootstrap` |
| ron_flatness (own) | at most 20% | 10.3% | slow_cold | drawn blocks | `bootstrap` |
| device_voltage (own) | at most 1.5 V | 1.352 V | fast_hot | drawn blocks | `bootstrap` |
| device_voltage_supply_ends (own) | at most 1.5 V | 1.382 V | slow_cold, 1.32 V | drawn blocks | `bootstrap` |
| wake_gate (own) | at most 100 mV | 0.0006 mV | fast_hot, 1.32 V | drawn blocks | `bootstrap` |
| pedestal_difference (own) | at most 1 mV | 0.108 mV | slow_cold | drawn blocks | `bootstrap` |
| resolve_time (own) | at most 5 ns | 0.91 ns | slow_cold | drawn blocks, half a clock after a preamp wake | `comparator` |
| preamp_gain_low, preamp_gain_high (own) | 4 to 5 | 4.016 to 4.882 | fast_hot, slow_cold | drawn blocks | `comparator` |
| preamp_gain_supply_ends (own) | 4 to 5 | 4.016 to 4.882 | 1.08 and 1.32 V | drawn blocks | `comparator` |
| preamp_input_capacitance (own) | at most 50 fF | 24.6 fF | slow_cold | drawn blocks | `comparator` |
| comparator_noise (own) | at most 300 uV | 250 uV | fast_hot | drawn blocks, an estimate from .noise | `comparator` |
| driver_settling (own) | at most 15 ns | 7.48 ns | slow_cold | drawn blocks | `driver` |
| reference_error (own) | at most 0.25 LSB | 0.0001 LSB | fast_hot | drawn blocks | `driver` |

No code moved under the square wave at any corner or at any of the five mismatch
seeds at tt.

The planted faults of the sign-off are each caught: a B0 route load on TOP
(`b0_route_on_top`) by dnl_systematic at 1.70 LSB, the metal part of Ca left
unconnected in the layout script (`floating_ca_finger`) by ca_step at 0.37 LSB,
the two largest P-side bottom-plate nets swapped (`swapped_bottom_plates`) by
eight_inputs_typical at 110 LSB, DOUT loaded from the whole DAC code, so that its
LSB never takes the last decision (`stale_dout_lsb`), by logic_bench with 241
failures, and the generic
latch and AND gate on CMP_CLK in place of the kit's clock-gate cell
(`generic_clock_gate`) by clock_gate_cells at 2 of 3.

The model at tt gives C_dac = 2410 fF, C_pM = 77.3 fF (with the comparator
inputs in antiphase), C_pL = 38.6 fF, Ca = 79.07 fF, Cu = 75.41 fF and
chi = 1.011, and 2488 fF held on each TOP at balance. Its noise terms are
57.7 uV rms of kT/C and 211 uV rms of comparator noise at the comparator input,
the latter an estimate from `.noise` on the preamp, because ngspice has no
periodic noise analysis.

## Power

Power is taken over one 12-clock period at 2 MS/s from VDD and VREF, with the
controller running as its routed netlist on the kit's cell transistors with its
routed wire loads, from the same VDD. A 0 V source in the controller's supply
lead splits the VDD current.

| corner | total | VREF | VDD, analog | VDD, controller | run |
|---|---|---|---|---|---|
| tt | 99.5 uW | 58.7 uW | 5.5 uW | 35.3 uW | sign-off run, row `power` |
| slow_cold | 84.8 uW | 52.6 uW | 4.2 uW | 27.9 uW | outside CI, see below |
| fast_hot | 125.8 uW | 66.3 uW | 11.6 uW | 47.9 uW | outside CI, see below |

The slow_cold and fast_hot rows come from `signoff sim` of `adc_power` at those
corners on the tree of commit 89235a1, from a scratch configuration that gave the
drivers, the XL resets and the decoupling their layouts as the sign-off now does.
The drivers were then drawn with their earlier fingers (4 and 2 in the two large
columns), so those two rows are from the drawn blocks but not from the final
driver layout.

By part, VREF carries the preamp and the DAC drivers and boost capacitors. The
preamp is on for 10.5 of the 12 clocks, and its current while on (the comparator
bench, 43.2, 34.5 and 53.1 uA at tt, slow_cold and fast_hot) gives an estimate
of 37.8, 30.2 and 46.5 uW for it, which leaves 20.9, 22.4 and 19.8 uW for the
drivers and the boost capacitors. The analog part of VDD is the latch, the kit
cells of the core, the switches' SAMPLE inverters and the decap's gate current.
A hand run at tt on the tree of commit 12f7c95 (the same controller but for the
preamp enable, which rose there half a clock later, from one flip-flop fewer),
with the controller's cells on three supply leads, split its 33.4 uW into 8.8 uW
for the clock network (clock buffers, the two clock inverters, the clock gates
and the CMP_CLK output buffer), 12.5 uW for the flip-flops and 12.1 uW for the
other logic. Before the power cut the clock network took 28.0 uW of 65.1 uW in
the same split.

The row is at most 400 uW at tt.

![power](plots/power.png)

## Linearity

The DNL and INL curves are the model's at each corner, against the endpoint line,
with the INL of each code transition. The largest DNL steps, 0.050 LSB at tt,
come every 64 codes, and they come from the weights that the AC runs give each
bit of the drawn array with its own couplings. The S-shaped INL, 0.25 LSB at tt
and 0.32 LSB at fast_hot, comes from the held TOP charge, which is not linear in
the TOP difference. A transition that lies late gives a low code for the inputs
just below it, so the INL of the eight inputs in the table above has the opposite
sign of this curve at the same codes. The histogram
is max |DNL| over the 500 mismatch arrays at tt, and the transfer plot is the
eight inputs of `adc_dc` with their distance from the endpoint line. The plots are
made by `make plots` (`scripts/plots.py` and `scripts/layout_png.py`) from the
sign-off run's folder.

![DNL and INL](plots/linearity.png)

![max DNL over mismatch](plots/mismatch_dnl.png)

![eight inputs](plots/transfer.png)

## Area

| part | size | source |
|---|---|---|
| DAC array, each side | 173.76 x 53.98 um (9380 um^2) | drawn, `layout/cdac_half.py` |
| sampling switch, each side | 53.70 x 39.54 um (2123 um^2) | drawn, `layout/bootstrap_sw.py` |
| DAC driver, each side | 20.74 x 8.64 um (179 um^2) | drawn, `layout/cdac_driver.py` |
| XL reset, each side | 5.56 x 5.18 um (29 um^2) | drawn, `layout/xl_reset.py` |
| preamp | 32.34 x 23.13 um (748 um^2) | drawn, `layout/preamp.py` |
| StrongARM latch | 11.66 x 17.09 um (199 um^2) | drawn, `layout/strongarm.py` |
| MOS decoupling, VDD and VREF | 179.78 x 135.04 um (24277 um^2) | drawn, `layout/decap.py` |
| controller | 120 x 120 um die, 6024 um^2 of rows, 2869 um^2 of cells (48%) | routed by `flow/run.sh` |

The sizes of the drawn blocks are their bounding boxes as `make gds` prints them.
The blocks are not placed yet, so the macro's outline is not fixed. The drawn
blocks take 0.049 mm^2 in all, half of it the decoupling, and with the
controller's die about 0.063 mm^2.

![DAC array](plots/cdac_half.png)

![sampling switch](plots/bootstrap_sw.png)

![preamp](plots/preamp.png)

![StrongARM latch](plots/strongarm.png)

![DAC driver](plots/cdac_driver.png)

![XL reset](plots/xl_reset.png)

![decoupling](plots/decap.png)
