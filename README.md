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
The controller (`rtl/sar_ctrl.sv`) runs in ngspice through d_cosim and Icarus in
the converter benches, and reaches the analog blocks through kit standard cells on
VDD. The power bench runs it as its routed netlist on the kit's cell transistors.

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

![cdac_half layout](doc/plots/cdac_half.png)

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

## The model

`model/` is a Python package (`python3 -m model` is the sign-off's `model`
bench). At the corner it is given, it writes its own ngspice decks on the loaded
array (`pitsa_side` with the extracted `cdac_half`, the sampling switch, the XL
reset, the wire estimates and the comparator on TOP), drives each bottom-plate net
in turn and reads its capacitance to TOP and to XL. It solves the two floating top
plates with these (`model/array.py`), so every bit keeps its own coupling, and
prints the lumped C_pM, C_pL, Ca and chi beside them. From the weights it gives the
transitions of all 1024 codes, DNL and INL against the endpoint line, and offset
and gain error (`model/linearity.py`). It draws 500 differential arrays with the
kit's cap_cmim mismatch, 1% / sqrt(area in um^2) for each device, with a fixed
seed, and takes mean + 3 sigma of max DNL. SNDR at a Nyquist input adds kT/C of
the sampled array and the comparator's input noise, an estimate from `.noise` on
the preamp with its latch in the same bench. A transient of the same array with
`cdac_driver` measures the ten bit weights at TOP, and `dnl_agreement_lsb` is the
difference of the two max DNL figures. The model assumes a sampling gain of 1:
TOP holds the input exactly at hold entry, with the pedestal common to both sides.

## The controller

`tb/run.sh` is the `logic` bench. `tb/sar_ctrl_tb.sv` converts 454 inputs
back to back around a behavioural converter (`tb/sar_adc_model.sv`, the split DAC
from its unit counts and a latched comparator): both ends and beyond, points 0.02
LSB either side of the code edges at every carry, code centres, random inputs with
a fixed seed, idle spells and four resets in mid-conversion. It checks DOUT, VALID
for one clock, DACN against DACP at every change, the SAMPLE edges, CMP_CLK in
cycles 2 to 11 only, and the reset state, and prints `failures`.
`tb/sar_ctrl_reset_tb.sv` asserts reset at power-up with every input unknown and
in each of the 24 clock phases of a conversion, and counts unknown or floating
output bits for 51 clocks after each release (`unknown_after_reset`).

`flow/run.sh` runs the kit's stock OpenROAD flow (`$FLOW_HOME`) on
sg13g2_stdcell with `flow/config.mk` and `flow/sar_ctrl.sdc`: 24 MHz, a generated
clock on `cmp_clk`, and input and output delays from the analog core's timing.
`flow/bench.sh` is the `flow` bench. It runs the flow on one thread, times the
routed result with OpenROAD at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5% derate, one corner a session, reads the route
violations, and checks that `flow/sar_ctrl_cells.sp` is current.
`flow/cells_netlist.py` types that file out of the routed result (generated, not
edited by hand): the kit's cells as SPICE instances and one lumped `cparasitic`
a net with its routed wire capacitance. `adc_power` runs it in place of d_cosim,
from the same VDD.

## Results

The figures below come from the whole sign-off run of `.ci/run` on a clean clone
of commit 12127c2 (`signoff run signoff/pitsa.toml`, report in
`build/signoff/pitsa/report.json`), which ended SIGNOFF PASS with every row met.
Every block is simulated from its schematic except `cdac_half`, which every bench
simulates from its extracted layout. Rows marked own are the project's additions
in `signoff/pitsa.toml`. `doc/datasheet.md` lists every row with its source.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| dnl_systematic | at most 0.5 LSB | 0.058 LSB | fast_hot | model, extracted array | `model` |
| inl_systematic | at most 1 LSB | 0.053 LSB | fast_hot | model, extracted array | `model` |
| dnl_mismatch_3sigma | at most 1 LSB | 0.442 LSB (500 arrays) | tt | model, extracted array | `model` |
| model_agreement | at most 0.15 LSB | 0.0030 LSB | fast_hot | model against transistor bit weights | `model` |
| sndr_nyquist (stretch) | at least 58 dB | 60.8 dB | tt | model, noise an estimate | `model` |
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
| power | at most 400 uW | 135.4 uW | tt | schematic, extracted DAC, routed controller on kit cells | `adc_power` |
| power_reference (own) | at most 8 LSB | 2.6 LSB | tt | the same | `adc_power` |
| cpm_ratio | at most 0.08 | 0.0297 | fast_hot | schematic, extracted DAC | `cdac_ac` |
| cpm_ratio_supply_ends (own) | at most 0.08 | 0.0297 | fast_hot, 1.08 V | schematic, extracted DAC | `cdac_ac` |
| ca_step (own) | at most 0.25 LSB | 0.0073 LSB | slow_cold | extracted DAC | `cdac_ac` |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown bits | | RTL in Icarus | `logic` |
| setup_slack_slow, setup_slack_fast | at least 0 ns | 5.06 ns, 5.39 ns | slow and fast Liberty | routed controller, 5% derate | `flow` |
| hold_slack_slow, hold_slack_fast | at least 0 ns | 0.184 ns, 0.120 ns | slow and fast Liberty | routed controller, 5% derate | `flow` |
| route_violations | 0 | 0 | | routed controller | `flow` |
| routed_netlist_current (own) | 0 lines | 0 | | routed controller | `flow` |

The converter codes for the eight inputs from -0.85 to +0.85 V are 64, 192, 320,
447, 576, 703, 831 and 959 at tt, with an offset of 0 LSB at every corner and a
gain error of +2.83% at tt, +2.60% at slow_cold and +3.06% at fast_hot against a
1.0 V reference. The model gives +3.13%, +2.98% and +3.33%. Both are mostly the
top-plate parasitic, and the datasheet explains the gap. The smallest comparator
residue over a run, which shows how far a one-code row is from an edge, is 0.43
LSB or more in `adc_supply` at every corner, and in `adc_powerup` 0.48 LSB at tt,
where its input is centred, but 0.021 LSB at slow_cold and 0.056 LSB at fast_hot
(`adc_dc` inputs are not centred: 0.007 to 0.23 LSB).

The power at tt is 64.5 uW from VREF (preamp, drivers and boost capacitors),
5.5 uW from VDD for the analog blocks and 65.3 uW for the routed controller. Run
outside CI, the same bench gives 113.8 uW at slow_cold and 170.0 uW at fast_hot.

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

The loaded array at tt gives C_dac = 2410 fF, C_pM = 67.6 fF with the other
comparator input held (comparator 16.7,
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
and its Icarus bridge (`ivlng`), Icarus Verilog 13, Python 3 with NumPy, KLayout
with its Python module (`klayout.db`), Magic and Netgen, OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`.

```
make adc_dc          # builds the controller and the array, converts the eight inputs at tt
make gds             # draws build/gds/cdac_half.gds
make rules           # LU.b and the wide-metal spacing rules on the drawn array
make test            # the project's own tests
make flow            # the controller through the stock OpenROAD flow, into build/flow
make routed_netlist  # types the routed controller out as kit cells, into build/flow
make plots           # the datasheet's plots from build/signoff/pitsa, into doc/plots
make crossings       # block benches at the crossings of the ranges, outside CI
make mismatch        # adc_dc and the comparator with 30 seeds, outside CI
```

After a change to the RTL, the SDC or the flow settings, `make flow` and
`python3 flow/cells_netlist.py` renew the committed `flow/sar_ctrl_cells.sp`.
The `flow` bench fails on a stale copy (row `routed_netlist_current`).

`.ci/run` builds everything, runs `make test` and `make rules`, then `signoff run`
on each configuration in `signoff/`. It fails on SIGNOFF FAIL or ERROR.
On a clean clone of 12127c2 it took 26.0 minutes on 8 cores (136 CPU minutes) and
ended SIGNOFF PASS for both `cdac` and `pitsa` (spec 1305 s, faults 245 s). The
four planted faults are caught: `tests/faults/b0_route_on_top.patch` (the B0
route load tied to TOP) by dnl_systematic, 1.69 to 1.70 LSB,
`tests/faults/floating_ca_finger.patch` (the metal part of Ca left unconnected in
the layout script) by ca_step, 0.32 to 0.38 LSB,
`tests/faults/swapped_bottom_plates.patch` by eight_inputs_typical, 109 LSB, and
`tests/faults/stale_dout_lsb.patch` (DOUT loaded before its last decision) by
logic_bench, 257 failures.

In that run, one run on one thread took 238 to 247 s for `adc_dc`, 527 to 541 s
for `adc_supply`, 710 s for `adc_power` (the controller on the kit's cells, about
1.1 CPU seconds a simulated ns), 171 s for the `flow` bench (the stock flow on one
thread and its timing) and 37 s for the `model` bench, read from the start and end
times of the run folders' logs. The `adc_supply` runs, which the sign-off starts
after the `adc_dc` runs, set the length of the whole run.

## Files

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, the levels above and the Ca sizing |
| `benches/` | ngspice decks, `converter.inc` (clock, controller and core), `residue.inc`, `endpoint.py` |
| `model/` | the converter model and its command bench |
| `rtl/` | controller and its d_cosim wrapper |
| `tb/` | the controller's self-checking testbench, reset test and their bench script |
| `flow/` | the controller's flow configuration, SDC and scripts, and its generated netlist on kit cells |
| `layout/` | the array's layout script and the own rule script |
| `scripts/` | tables of the crossing and mismatch runs, the datasheet's plots |
| `signoff/` | configurations, the copied limits, the crossing and mismatch configurations, the pending list |
| `tests/` | tests of the measurements and scripts, their cases, the planted faults |
| `doc/` | datasheet and its plots, design review table, design notes, crossing and mismatch records |
