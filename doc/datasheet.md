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
run of `.ci/run` on a clean clone of commit 12127c2 (`signoff run
signoff/pitsa.toml`, which ended SIGNOFF PASS), and each names its source: the
Python model with parameters simulated at the same corner on the extracted array,
the transistor schematic with the extracted DAC array, or the routed controller.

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
| 1, falling edge | SAMPLE falls, 20.8 ns before the first comparison |
| 2 to 11 | CMP_CLK pulses once a cycle. The latch decides while CLK is high, the decision is registered on the falling edge and the next trial bit is set, and the DAC settles in the low half |

After reset is released the controller arms for two clocks with SAMPLE low, so
the boost capacitors are charged before the first sample. DOUT changes on the
falling clock edge, half a clock before the rising edge on which the column logic
reads it. The routed controller's timing assumes the latch output within 6 ns of
the CMP_CLK rise and leaves 15 ns of the low half to the DAC.

## Transfer

The code rises with VINP - VINN. Accuracy is taken against the endpoint line
through the codes of the outer inputs, and offset and gain error are given apart,
untrimmed. The gain error is set by the top-plate parasitic C_pM against the DAC
capacitance, because the DAC steps divide over C_dac + C_pM while the input is
held on TOP alone.

| corner | offset, adc_dc | gain error, adc_dc | offset, model | gain error, model |
|---|---|---|---|---|
| tt | 0.00 LSB | +2.83% | -0.001 LSB | +3.13% |
| slow_cold | 0.00 LSB | +2.60% | -0.005 LSB | +2.98% |
| fast_hot | 0.00 LSB | +3.06% | +0.003 LSB | +3.33% |

`adc_dc` converts eight inputs from -0.85 to +0.85 V on the transistors with the
extracted array, and takes offset and gain error from the endpoint line through
its outer codes. The model takes them from the line through its first and last
code transitions. The model assumes a sampling gain of 1, that is TOP holds the
input exactly at hold entry with the pedestal common to both sides, and its
capacitances are small-signal values with the comparator inputs at balance. Its
gain error is 0.27 to 0.38% above that of `adc_dc`. Part of the gap is the
preamp's Miller capacitance, which holds only near balance: a ramp of the
comparator inputs in antiphase over +-0.425 V a side at tt (a scratch run outside
CI) gave 23.9 fF of average input capacitance against 27.1 fF at balance, which
accounts for 0.13% of the 0.31% at tt. The rest of the gap was not traced.

## Specification rows

The limits are the specification's. Rows marked own are the project's additions.
The figure is the worst over the corners, or over the five mismatch seeds at tt
where the row says so. The model's rows take their parameters from the extracted
array simulated at the same corner.

| row | limit | figure | where | source | bench |
|---|---|---|---|---|---|
| dnl_systematic | at most 0.5 LSB | 0.058 LSB | fast_hot | model, extracted array | `model` |
| inl_systematic | at most 1 LSB | 0.053 LSB | fast_hot | model, extracted array | `model` |
| dnl_mismatch_3sigma | at most 1 LSB | 0.442 LSB | tt, 500 arrays | model, extracted array | `model` |
| model_agreement | at most 0.15 LSB | 0.0030 LSB | fast_hot | model against transistor bit weights, extracted array | `model` |
| sndr_nyquist (stretch) | at least 58 dB | 60.8 dB | tt | model, extracted array, noise an estimate | `model` |
| cpm_ratio | at most 0.08 | 0.0297 | fast_hot | schematic, extracted DAC | `cdac_ac` |
| eight_inputs_typical | at most 2 LSB | 0.57 LSB | tt | schematic, extracted DAC | `adc_dc` |
| eight_inputs | at most 4 LSB | 0.71 LSB | slow_cold | schematic, extracted DAC | `adc_dc` |
| eight_inputs_mismatch | at most 4 LSB | 0.71 LSB | tt, 5 seeds | schematic, extracted DAC | `adc_dc` |
| supply_square_wave | at most 1 LSB | 0 LSB | every corner | schematic, extracted DAC | `adc_supply` |
| startup | at most 1 LSB | 0 LSB | every corner | schematic, extracted DAC | `adc_powerup` |
| power | at most 400 uW | 135.4 uW | tt | schematic, extracted DAC, routed controller on kit cells | `adc_power` |
| logic_bench | 0 failures | 0 | no corner | RTL in Icarus | `logic` |
| logic_reset | 0 unknown bits | 0 | no corner | RTL in Icarus | `logic` |
| setup_slack_slow, setup_slack_fast | at least 0 ns | 5.06 ns, 5.39 ns | slow and fast Liberty, 5% derate | routed controller | `flow` |
| hold_slack_slow, hold_slack_fast | at least 0 ns | 0.184 ns, 0.120 ns | slow and fast Liberty, 5% derate | routed controller | `flow` |
| route_violations | 0 | 0 | | routed controller | `flow` |
| routed_netlist_current (own) | 0 lines | 0 | | routed controller | `flow` |
| endpoint_codes (own) | at most 40 LSB | 9 LSB | slow_cold | schematic, extracted DAC | `adc_dc` |
| sampled_differential (own) | at most 0.5 LSB | 0.115 LSB | slow_cold | schematic, extracted DAC | `adc_dc` |
| supply_square_wave_mismatch (own) | at most 1 LSB | 0 LSB | tt, 5 seeds | schematic, extracted DAC | `adc_supply` |
| supply_reference (own) | at most 8 LSB | 0 LSB | every corner | schematic, extracted DAC | `adc_supply` |
| startup_reference (own) | at most 40 LSB | 4.0 LSB | slow_cold | schematic, extracted DAC | `adc_powerup` |
| power_reference (own) | at most 8 LSB | 2.6 LSB | tt | schematic, extracted DAC, routed controller on kit cells | `adc_power` |
| ca_step (own) | at most 0.25 LSB | 0.0073 LSB | slow_cold | extracted DAC | `cdac_ac` |
| cpm_ratio_supply_ends (own) | at most 0.08 | 0.0297 | fast_hot, 1.08 V | schematic, extracted DAC | `cdac_ac` |
| ron (own) | at most 300 ohm | 208 ohm | slow_cold | schematic, extracted DAC as load | `bootstrap` |
| ron_flatness (own) | at most 20% | 11.8% | slow_cold | schematic, extracted DAC as load | `bootstrap` |
| device_voltage (own) | at most 1.5 V | 1.374 V | fast_hot | schematic, extracted DAC as load | `bootstrap` |
| device_voltage_supply_ends (own) | at most 1.5 V | 1.406 V | slow_cold, 1.32 V | schematic, extracted DAC as load | `bootstrap` |
| pedestal_difference (own) | at most 1 mV | 0.119 mV | slow_cold | schematic, extracted DAC as load | `bootstrap` |
| resolve_time (own) | at most 5 ns | 0.69 ns | slow_cold | schematic | `comparator` |
| preamp_gain_low, preamp_gain_high (own) | 4 to 5 | 4.03 to 4.94 | fast_hot, slow_cold | schematic | `comparator` |
| preamp_gain_supply_ends (own) | 4 to 5 | 4.03 to 4.94 | 1.08 and 1.32 V | schematic | `comparator` |
| preamp_input_capacitance (own) | at most 50 fF | 27.4 fF | slow_cold | schematic | `comparator` |
| comparator_noise (own) | at most 300 uV | 268 uV | fast_hot | schematic, an estimate from .noise | `comparator` |
| driver_settling (own) | at most 15 ns | 7.47 ns | slow_cold | schematic, extracted DAC as load | `driver` |
| reference_error (own) | at most 0.25 LSB | 0.0001 LSB | fast_hot | schematic, extracted DAC as load | `driver` |

The planted faults of the sign-off are each caught: a B0 route load on TOP
(`b0_route_on_top`) by dnl_systematic at 1.70 LSB, the metal part of Ca left
unconnected in the layout script (`floating_ca_finger`) by ca_step at 0.38 LSB,
the two largest P-side bottom-plate nets swapped (`swapped_bottom_plates`) by
eight_inputs_typical at 109 LSB, and DOUT loaded before its last decision
(`stale_dout_lsb`) by logic_bench with 257 failures.

The model at tt gives C_dac = 2410 fF, C_pM = 78.0 fF (with the comparator
inputs in antiphase), C_pL = 38.6 fF, Ca = 79.07 fF, Cu = 75.41 fF and
chi = 1.011. Its noise terms are 57.7 uV rms of kT/C and 225 uV rms of comparator
noise at the comparator input, the latter an estimate from `.noise` on the preamp,
because ngspice has no periodic noise analysis.

## Power

Power is taken over one 12-clock period at 2 MS/s from VDD and VREF, with the
controller running as its routed netlist on the kit's cell transistors with its
routed wire loads, from the same VDD. A 0 V source in the controller's supply
lead splits the VDD current.

| corner | total | VREF | VDD, analog | VDD, controller | run |
|---|---|---|---|---|---|
| tt | 135.4 uW | 64.5 uW | 5.5 uW | 65.3 uW | sign-off run, row `power` |
| slow_cold | 113.8 uW | 57.6 uW | 4.1 uW | 52.1 uW | `signoff sim signoff/pitsa.toml adc_power --corner slow_cold`, outside CI |
| fast_hot | 170.0 uW | 73.4 uW | 11.1 uW | 85.5 uW | the same at fast_hot, outside CI |

The row is at most 400 uW at tt. VREF carries the preamp (bias and loads), the
DAC drivers and the boost capacitors of the sampling switches. The analog part
of VDD is the latch, the kit cells of the core, the switches' SAMPLE inverters
and the decap's gate current.

![power](plots/power.png)

## Linearity

The DNL and INL curves are the model's at each corner, against the endpoint line.
The largest steps, 0.047 LSB at tt, repeat every 64 codes, with steps of
0.012 LSB every 32 codes between them. Both come from the weights that the AC runs
give each bit of the drawn array with its own couplings. The histogram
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
| controller | 120 x 120 um die, 6024 um^2 of rows, 4066 um^2 of cells (67.5%) | routed by `flow/run.sh` |
| MOS decoupling | 8192 um^2 of gate on each supply | schematic, `blocks/decap.sp`, not drawn |

The switches, the XL resets, the drivers and the comparator are not drawn yet, so
the macro's outline is not fixed. The two arrays and the decoupling take about
0.035 mm^2 of the estimate.

![DAC array](plots/cdac_half.png)
