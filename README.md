# PITSA

PITSA is a 10-bit, 2 MS/s fully differential successive-approximation ADC hard
macro for IHP SG13G2, shared by a group of image-sensor columns. It runs from
1.08 to 1.32 V over -20 to 85 C with a 1.0 V reference and a 24 MHz clock, twelve
clocks a conversion.

Its DAC is a split capacitor array on each side: a 5-bit MSB half of 31 cap_cmim
units on the top plate (TOP), a 5-bit LSB half of 32 units on its own top plate
(XL), and an attenuation capacitor Ca between them. Ca is sized from the loaded LSB
half, that is from the top-plate parasitic C_pL and the unit's parallel parasitic,
and not from 32/31 (`blocks/ca_sizing.py`, output in `blocks/ca_sizing.txt`).
Its MIM part tracks the units over the capacitor corners and a metal part carries
the fixed wiring share.

## Block diagram

```
VINP -300R- bootstrap_sw --TOP_P--+-- cdac_half P --XL_P-- xl_reset (held at VSS)
                                  |        ^ B9..B0 <- cdac_driver P <- inverters <- dacp
                                  +-- comparator (preamp + strongarm) --> CMP --> sar_ctrl
                                  |                                            |
VINN -300R- bootstrap_sw --TOP_N--+-- cdac_half N --XL_N-- xl_reset (held at VREF)
                                           ^ B9..B0 <- cdac_driver N <- buffers <- dacp
VREF -10R-1nH- decap -> driver sources          VDD -1R-1nH- decap -> everything else
```

The top plates sample the input, and the bottom plates switch the conventional way
with the N side always the complement of the P side. XL does not sample: it is held
at the rail of its own LSB plates while SAMPLE is high. The controller
(`rtl/sar_ctrl.sv`) runs in ngspice through d_cosim and Icarus, and reaches the
analog blocks through kit standard cells on VDD.

| cell | ports | contents |
|---|---|---|
| `bootstrap_sw` | VDD VSS SAMPLE IN TOP | bootstrapped NMOS switch, 385 fF cap_cmim boost capacitor |
| `xl_reset` | VDD VSS VREF SAMPLE XL | transmission gate from XL to its hold rail |
| `cdac_half` | TOP XL BM4..BM0 BL4..BL0 VSS | 63 units of 7 x 7 um and Ca |
| `cdac_driver` | VREF VSS D9..D0 B9..B0 | ten inverters from VREF, sized per weight |
| `decap` | VDD VREF VSS | 100 pF PMOS decoupling on each supply |
| `preamp` | VDD VSS EN INP INN OUTP OUTN | resistively loaded NMOS pair, gain 4.5 to 4.7 |
| `strongarm` | VDD VSS CLK INP INN Q QB | StrongARM latch with a NAND hold latch |

`blocks/comparator.sp` and `blocks/pitsa_core.sp` are the levels above. The core
carries the estimated wire loads as kit `cparasitic` elements.

## Results

All figures come from `signoff run signoff/pitsa.toml` on the schematic (no block
is drawn yet). Rows marked own are the project's additions in
`signoff/pitsa.toml`. The model rows, the logic rows and the drawn array are not built
yet and stand in `signoff/pending`, which CI prints.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| eight_inputs_typical | at most 2 LSB | 0.71 LSB | tt | schematic | `adc_dc` |
| eight_inputs | at most 4 LSB | 1.00 LSB (worst) | slow_cold | schematic | `adc_dc` |
| eight_inputs_mismatch | at most 4 LSB | 1.43 LSB (worst of 5 seeds) | tt | schematic | `adc_dc` |
| endpoint_codes (own) | at most 40 LSB | 14 LSB | fast_hot | schematic | `adc_dc` |
| supply_square_wave | at most 1 LSB | 0 LSB at every corner |  | schematic | `adc_supply` |
| supply_square_wave_mismatch (own) | at most 1 LSB | 1 LSB (worst of 5 seeds) | tt | schematic | `adc_supply` |
| supply_reference (own) | at most 8 LSB | 0 LSB | every corner | schematic | `adc_supply` |
| startup | at most 1 LSB | 0 LSB at every corner |  | schematic | `adc_powerup` |
| startup_reference (own) | at most 40 LSB | 5.1 LSB | fast_hot | schematic | `adc_powerup` |
| cpm_ratio | at most 0.08 | 0.0298 | fast_hot | schematic | `cdac_ac` |
| power | at most 400 uW | pending, analog part 80.7 uW | tt | schematic | `adc_power` |
| dnl_systematic, inl_systematic, dnl_mismatch_3sigma, model_agreement | 0.5, 1, 1, 0.15 LSB | pending, no model yet | | model | |
| sndr_nyquist (stretch) | at least 58 dB | pending, no model yet | | model | |
| logic_bench, logic_reset, slack and routing rows | 0 | pending, not built yet | | | |

The converter codes at tt are 68, 194, 321, 448, 575, 702, 829 and 955 for the
eight inputs from -0.85 to +0.85 V, with an offset of 0 LSB and a gain error of
+1.9% against a 1.0 V reference (`adc_dc`, schematic).

The block benches hold their own rows at every corner (schematic, `signoff run`):

| row | limit | worst figure | corner | run |
|---|---|---|---|---|
| ron | at most 300 ohm | 151 ohm | slow_cold | `bootstrap` |
| ron_flatness | at most 20% | 5.0% | slow_cold | `bootstrap` |
| device_voltage | at most 1.5 V | 1.411 V | fast_hot | `bootstrap` |
| resolve_time | at most 5 ns | 0.66 ns | slow_cold | `comparator` |
| preamp_gain_low, preamp_gain_high | 4 to 5 | 4.52 to 4.70 | | `comparator` |
| preamp_input_capacitance | at most 50 fF | 27.6 fF | fast_hot | `comparator` |
| comparator_noise (estimate from .noise) | at most 300 uV | 260 uV | fast_hot | `comparator` |
| driver_settling | at most 15 ns | 6.6 ns | slow_cold | `driver` |
| reference_error | at most 0.25 LSB | 0.0001 LSB | fast_hot | `driver` |

The loaded array at tt gives C_dac = 2402 fF, C_pM = 68.9 fF (comparator 16.7,
switch 3.9, array wiring 25.0, routes and the rest 23.3), Cu = 75.1 fF,
Ca = 78.6 fF and C_pL = 31.8 fF (`cdac_ac`, schematic). Ca matches
(32 Cu + C_pL)/31 within 0.03 fF at every corner.

## Set-up

The project needs `signoff`, the sign-off command of this workplace, and only its
last line SIGNOFF PASS means signed off. It also needs ngspice 45 built with d_cosim
and its Icarus bridge (`ivlng`), Icarus Verilog 13, Python 3 and the IHP SG13G2 PDK
under `$PDK_ROOT`.

```
make adc_dc     # builds the controller and converts the eight inputs at tt
make test       # the project's own tests
```

`.ci/run` builds everything, runs `make test` and then `signoff run` on each
configuration in `signoff/`. It fails on SIGNOFF FAIL or ERROR. On a clean clone
it took 6.5 minutes on 8 cores (39 CPU minutes).

One `adc_dc` run at tt (eight conversions, about 4.2 us of the whole converter)
takes 88 CPU seconds on this machine, measured with `time` around
`signoff sim signoff/pitsa.toml adc_dc --corner tt --samples 0`.

## Files

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, the levels above and the Ca sizing |
| `benches/` | ngspice decks, `converter.inc` (clock, controller and core), `endpoint.py` |
| `rtl/` | controller and its d_cosim wrapper |
| `signoff/` | configuration, the copied limits and the pending list |
| `tests/` | tests of the endpoint-line figures, their cases, the planted fault |
| `doc/` | design review table and design notes |
