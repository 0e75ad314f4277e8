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
              |   ^ cross cap     |        ^ B9..B0 <- cdac_driver P <- inverters <- dacp
              |   v   to TOP_N    +-- comparator (preamp + strongarm) --> CMP --> sar_ctrl
              |                   |                                            |
VINN -300R- bootstrap_sw --TOP_N--+-- cdac_half N --XL_N-- xl_reset (held at VREF)
                                           ^ B9..B0 <- cdac_driver N <- buffers <- dacp
VREF -10R-1nH- decap -> drivers, boost capacitors, preamp    VDD -1R-1nH- decap -> the rest
```

The top plates sample the input, and the bottom plates switch the conventional way
with the N side always the complement of the P side. XL does not sample: it is held
at the rail of its own LSB plates while SAMPLE is high. Each sampling switch takes
its gate down first at hold entry, and a 3.8 fF capacitor from the other side's
TOP to its boost bottom node cancels the input-dependent part of its pedestal.
Its boost capacitor and the preamp run from VREF, so neither follows the supply.
The controller (`rtl/sar_ctrl.sv`) runs in ngspice through d_cosim and Icarus, and
reaches the analog blocks through kit standard cells on VDD.

| cell | ports | contents |
|---|---|---|
| `bootstrap_sw` | VDD VREF VSS SAMPLE IN TOP CROSS | bootstrapped NMOS switch, 385 fF cap_cmim boost capacitor charged from VREF, cross capacitor to the other TOP (CROSS) |
| `xl_reset` | VDD VSS VREF SAMPLE XL | transmission gate from XL to its hold rail |
| `cdac_half` | TOP XL BM4..BM0 BL4..BL0 VSS | 63 units of 7 x 7 um, Ca and a dummy ring, drawn by `layout/cdac_half.py` |
| `cdac_driver` | VREF VSS D9..D0 B9..B0 | ten inverters from VREF, sized per weight |
| `decap` | VDD VREF VSS | 100 pF PMOS decoupling on each supply |
| `preamp` | VDD VREF VSS EN INP INN OUTP OUTN | resistively loaded NMOS pair, bias and loads from VREF, gain 4.0 to 4.9 |
| `strongarm` | VDD VSS CLK INP INN Q QB | StrongARM latch with a NAND hold latch |

`blocks/comparator.sp` and `blocks/pitsa_core.sp` are the levels above. The core
carries the estimated loads of the routes outside the drawn array as kit
`cparasitic` elements.

## The drawn DAC array

![cdac_half layout](doc/cdac_half.png)

`layout/cdac_half.py`, one klayout.db script run with `$PYTHON_EXE`, writes
`build/gds/cdac_half.gds` for one side: 31 MSB and 32 LSB units of 7 x 7 um and the
MIM part of Ca as kit cap_cmim PCells, each bit group common-centroid about the
centre of its half, a ring of dummy units tied to VSS, substrate ties, TOP and XL
on TopMetal1 straps over their own half only, and the metal part of Ca as a TOP
finger beside the XL spine. The array is 173.76 x 53.98 um at an 8.5 um pitch.
`blocks/ca_sizing.py` takes C_L, C_pL and Cu from `cdac_ac` on the extracted
array and gives the MIM side (7.115 um) and finger length (11.56 um) that the
script draws (`blocks/ca_sizing.txt`). `signoff/cdac.toml` signs the array off
alone: DRC, LVS and `cpm_ratio` on its extraction. `layout/check_rules.py` measures
rule LU.b and the wide-metal spacing rules on the drawn GDS (`make rules`).

## Results

The figures below come from the whole sign-off run of `.ci/run` on a clean clone
of this commit's tree (`signoff run signoff/pitsa.toml`, report in
`build/signoff/pitsa/report.json`). Every block is simulated from its schematic
except `cdac_half`, which every bench simulates from its extracted layout. Rows
marked own are the project's additions in `signoff/pitsa.toml`. The model rows,
the logic rows and the power row are not built yet and stand in
`signoff/pending`, which CI prints.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| eight_inputs_typical | at most 2 LSB | 0.57 LSB | tt | schematic, extracted DAC | `adc_dc` |
| eight_inputs | at most 4 LSB | 0.71 LSB (worst) | slow_cold | schematic, extracted DAC | `adc_dc` |
| eight_inputs_mismatch | at most 4 LSB | 0.71 LSB (worst of 5 seeds) | tt | schematic, extracted DAC | `adc_dc` |
| endpoint_codes (own) | at most 40 LSB | 9 LSB | slow_cold | schematic, extracted DAC | `adc_dc` |
| sampled_differential (own) | at most 0.5 LSB | 0.115 LSB | slow_cold | schematic, extracted DAC | `adc_dc` |
| supply_square_wave | at most 1 LSB | 0 LSB at every corner | | schematic, extracted DAC | `adc_supply` |
| supply_square_wave_mismatch (own) | at most 1 LSB | 0 LSB at each of 5 seeds | tt | schematic, extracted DAC | `adc_supply` |
| supply_reference (own) | at most 8 LSB | 0 LSB at every corner | | schematic, extracted DAC | `adc_supply` |
| startup | at most 1 LSB | 0 LSB at every corner | | schematic, extracted DAC | `adc_powerup` |
| startup_reference (own) | at most 40 LSB | 4.0 LSB | slow_cold | schematic, extracted DAC | `adc_powerup` |
| cpm_ratio | at most 0.08 | 0.0297 | fast_hot | schematic, extracted DAC | `cdac_ac` |
| cpm_ratio_supply_ends (own) | at most 0.08 | 0.0297 | fast_hot, 1.08 V | schematic, extracted DAC | `cdac_ac` |
| ca_step (own) | at most 0.25 LSB | 0.0073 LSB | slow_cold | extracted DAC | `cdac_ac` |
| power | at most 400 uW | pending, analog part 69.5 uW | tt | schematic, extracted DAC | `adc_power` |
| dnl_systematic, inl_systematic, dnl_mismatch_3sigma, model_agreement | 0.5, 1, 1, 0.15 LSB | pending, no model yet | | model | |
| sndr_nyquist (stretch) | at least 58 dB | pending, no model yet | | model | |
| logic_bench, logic_reset, slack and routing rows | 0 | pending, not built yet | | | |

The converter codes for the eight inputs from -0.85 to +0.85 V are 64, 192, 320,
447, 576, 703, 831 and 959 at tt, with an offset of 0 LSB at every corner and a
gain error of +2.83% at tt, +2.60% at slow_cold and +3.06% at fast_hot against a
1.0 V reference; the gain error is mostly the top-plate parasitic (cpm_ratio
0.027 to 0.030). The smallest comparator residue over a run, which shows how far
a one-code row is from an edge, is 0.43 LSB or more in `adc_supply` at every
corner, and in `adc_powerup` 0.48 LSB at tt, where its input is centred, but
0.021 LSB at slow_cold and 0.056 LSB at fast_hot (`adc_dc` inputs are not
centred: 0.007 to 0.23 LSB).

The block benches hold their own rows at every corner (schematic; `bootstrap`
loads the switches with the extracted array):

| row | limit | worst figure | corner | run |
|---|---|---|---|---|
| ron | at most 300 ohm | 208 ohm | slow_cold | `bootstrap` |
| ron_flatness | at most 20% | 11.8% | slow_cold | `bootstrap` |
| device_voltage | at most 1.5 V | 1.374 V | fast_hot | `bootstrap` |
| device_voltage_supply_ends (own) | at most 1.5 V | 1.406 V | slow_cold, 1.32 V | `bootstrap` |
| pedestal_difference (own) | at most 1 mV | 0.119 mV | slow_cold | `bootstrap` |
| resolve_time | at most 5 ns | 0.69 ns | slow_cold | `comparator` |
| preamp_gain_low, preamp_gain_high | 4 to 5 | 4.03 to 4.94 | fast_hot, slow_cold | `comparator` |
| preamp_gain_supply_ends (own) | 4 to 5 | 4.03 to 4.94 | | `comparator` |
| preamp_input_capacitance | at most 50 fF | 27.4 fF | slow_cold | `comparator` |
| comparator_noise (estimate from .noise) | at most 300 uV | 268 uV | fast_hot | `comparator` |
| driver_settling | at most 15 ns | 7.5 ns | slow_cold | `driver` |
| reference_error | at most 0.25 LSB | 0.0001 LSB | fast_hot | `driver` |

The loaded array at tt gives C_dac = 2410 fF, C_pM = 67.6 fF (comparator 16.7,
switch 8.0, array wiring 15.7, routes and the rest 27.2), Cu = 75.4 fF,
Ca = 79.07 fF, C_pL = 38.6 fF and C_L = 2451 fF, on the extracted array
(`cdac_ac`). `signoff run signoff/cdac.toml` passes: no DRC error, LVS matches
64 devices and 13 ports, 468.5 fF of extracted wiring, and cpm_ratio of the array
alone 0.0071 to 0.0084.

Outside CI, `make crossings` holds every block row at the four crossings of the
supply, temperature and passive ranges (`doc/crossings.md`), and `make mismatch`
gives 0.86 LSB worst max error over 30 seeds and a comparator offset of 12.4 mV
at 3 sigma against its 30 mV budget (`doc/mismatch.md`). `doc/design_notes.md`
keeps the failures met on the way, and `doc/design_review.rst` the review table.

## Set-up

The project needs `signoff`, the sign-off command of this workplace, and only its
last line SIGNOFF PASS means signed off. It also needs ngspice 45 built with d_cosim
and its Icarus bridge (`ivlng`), Icarus Verilog 13, Python 3, KLayout with its
Python module (`klayout.db`), Magic and Netgen, and the IHP SG13G2 PDK under
`$PDK_ROOT`.

```
make adc_dc     # builds the controller and the array, converts the eight inputs at tt
make gds        # draws build/gds/cdac_half.gds
make rules      # LU.b and the wide-metal spacing rules on the drawn array
make test       # the project's own tests
make crossings  # block benches at the crossings of the ranges, outside CI
make mismatch   # adc_dc and the comparator with 30 seeds, outside CI
```

`.ci/run` builds everything, runs `make test` and `make rules`, then `signoff run`
on each configuration in `signoff/`. It fails on SIGNOFF FAIL or ERROR.
On a clean clone it took 24.9 minutes on 8 cores (147 CPU minutes) and ended
SIGNOFF PASS for `cdac` and SIGNOFF OPEN for `pitsa`, whose open items are all in
`signoff/pending`. Both planted faults are caught: `tests/faults/floating_ca_finger.patch`
(the metal part of Ca left unconnected in the layout script) by ca_step, 0.32 to
0.38 LSB, and `tests/faults/swapped_bottom_plates.patch` by eight_inputs_typical,
109 LSB.

One `adc_dc` run at tt (eight conversions, about 4.2 us of the whole converter, with
the extracted array, at reltol 1e-4) took 298 CPU seconds on this machine,
measured with `time` around `signoff sim signoff/pitsa.toml adc_dc --corner tt
--samples 0`. One `adc_supply` run takes over 12 CPU minutes (read from `ps`).

## Files

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, the levels above and the Ca sizing |
| `benches/` | ngspice decks, `converter.inc` (clock, controller and core), `residue.inc`, `endpoint.py` |
| `layout/` | the array's layout script and the own rule script |
| `rtl/` | controller and its d_cosim wrapper |
| `scripts/` | tables of the crossing and mismatch runs |
| `signoff/` | configurations, the copied limits, the crossing and mismatch configurations, the pending list |
| `tests/` | tests of the endpoint-line figures, the rule script and the table scripts, their cases, the planted faults |
| `doc/` | design review table, design notes, crossing and mismatch records, layout plot |
