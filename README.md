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
its gate down first at hold entry, holds it down whenever SAMPLE is low, and
cancels the input-dependent part of its pedestal with a 3.8 fF capacitor from the
other side's TOP. Its boost capacitor and the preamp run from VREF, so neither
follows the supply. The controller (`rtl/sar_ctrl.sv`) gates the latch clock with
the kit's clock-gate cell and runs in ngspice through d_cosim and Icarus in the
converter benches, reaching the analog blocks through kit standard cells on VDD.
The power bench runs it as its routed netlist on the kit's cell transistors.

| cell | ports | contents | drawn |
|---|---|---|---|
| `cdac_half` | TOP XL BM4..BM0 BL4..BL0 VSS | 63 units of 7 x 7 um, Ca and a dummy ring | `layout/cdac_half.py` |
| `bootstrap_sw` | VDD VREF VSS SAMPLE IN TOP CROSS BODY BOTTOM BOOST | bootstrapped NMOS switch in an isolated p-well, 385 fF boost capacitor charged from VREF, cross capacitor to the other TOP | `layout/bootstrap_sw.py` |
| `preamp` | VDD VREF VSS EN INP INN OUTP OUTN | resistively loaded NMOS pair, bias and loads from VREF, gain 4.0 to 4.9 | `layout/preamp.py` |
| `strongarm` | VDD VSS CLK INP INN Q QB | StrongARM latch with a NAND hold latch | `layout/strongarm.py` |
| `xl_reset` | VDD VSS VREF SAMPLE XL | transmission gate from XL to its hold rail | `layout/xl_reset.py` |
| `cdac_driver` | VREF VSS D9..D0 B9..B0 | ten inverters from VREF, sized per weight | `layout/cdac_driver.py` |
| `decap` | VDD VREF VSS | 100 pF PMOS decoupling on each supply | `layout/decap.py` |

BODY and BOTTOM are the switch's two isolated p-wells and BOOST the n-well of its
boost-side PMOS. They are ports so that the level above can carry the wells'
junctions, which the extraction does not give.
`blocks/comparator.sp` and `blocks/pitsa_core.sp` are the levels above. The core
carries the estimated loads of the routes between blocks as kit `cparasitic`
elements.

## Results

The figures below come from the whole sign-off run of `.ci/run` on a clean clone
of commit 445e813 (`signoff run signoff/pitsa.toml`, report in
`build/signoff/pitsa/report.json`), which ended SIGNOFF PASS with every row met.
Every converter bench and the model simulate all seven leaf blocks from their
extracted layouts, and the power bench runs the routed controller on the kit's
cell transistors. The table says "drawn blocks" for that.
Rows marked own are the project's additions in `signoff/pitsa.toml`.
`doc/datasheet.md` lists every row with its source.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| dnl_systematic | at most 0.5 LSB | 0.063 LSB | fast_hot | model, drawn blocks | `model` |
| inl_systematic | at most 1 LSB | 0.314 LSB | fast_hot | model, drawn blocks | `model` |
| dnl_mismatch_3sigma | at most 1 LSB | 0.441 LSB (500 arrays) | tt | model, drawn blocks | `model` |
| model_agreement | at most 0.15 LSB | 0.0021 LSB | fast_hot | model against transistor bit weights | `model` |
| sndr_nyquist (stretch) | at least 58 dB | 60.3 dB | tt | model, noise an estimate | `model` |
| eight_inputs_typical | at most 2 LSB | 0.71 LSB | tt | drawn blocks | `adc_dc` |
| eight_inputs | at most 4 LSB | 0.71 LSB (worst) | tt | drawn blocks | `adc_dc` |
| eight_inputs_mismatch | at most 4 LSB | 0.86 LSB (worst of 5 seeds) | tt | drawn blocks | `adc_dc` |
| eight_input_inl (own) | at most 0.5 LSB | 0.254 LSB | fast_hot | drawn blocks | `adc_dc` |
| endpoint_codes (own) | at most 40 LSB | 9 LSB | slow_cold | drawn blocks | `adc_dc` |
| sampled_differential (own) | at most 0.5 LSB | 0.092 LSB | slow_cold | drawn blocks | `adc_dc` |
| supply_square_wave | at most 1 LSB | 0 LSB at every corner | | drawn blocks | `adc_supply` |
| supply_square_wave_mismatch (own) | at most 1 LSB | 0 LSB at every seed | tt | drawn blocks | `adc_supply` |
| supply_reference (own) | at most 8 LSB | 0 LSB at every corner | | drawn blocks | `adc_supply` |
| startup | at most 1 LSB | 0 LSB at every corner | | drawn blocks | `adc_powerup` |
| startup_reference (own) | at most 40 LSB | 0.90 LSB | every corner | drawn blocks | `adc_powerup` |
| power | at most 400 uW | 99.5 uW | tt | drawn blocks, routed controller on kit cells | `adc_power` |
| power_reference (own) | at most 8 LSB | 2.6 LSB | tt | the same | `adc_power` |
| cpm_ratio | at most 0.08 | 0.0300 | fast_hot | drawn blocks | `cdac_ac` |
| ca_step (own) | at most 0.25 LSB | 0.0063 LSB | fast_hot | drawn blocks | `cdac_ac` |
| ron (own) | at most 300 ohm | 242 ohm | slow_cold | drawn blocks | `bootstrap` |
| device_voltage (own) | at most 1.5 V | 1.352 V | fast_hot | drawn blocks | `bootstrap` |
| wake_gate (own) | at most 100 mV | 0.0006 mV | fast_hot, 1.32 V | drawn blocks | `bootstrap` |
| pedestal_difference (own) | at most 1 mV | 0.108 mV | slow_cold | drawn blocks | `bootstrap` |
| resolve_time (own) | at most 5 ns | 0.91 ns | slow_cold | drawn blocks, half a clock after a preamp wake | `comparator` |
| preamp_gain_low, _high (own) | 4 to 5 | 4.016 to 4.882 | fast_hot, slow_cold | drawn blocks | `comparator` |
| comparator_noise (own) | at most 300 uV | 250 uV | fast_hot | drawn blocks, an estimate from .noise | `comparator` |
| driver_settling (own) | at most 15 ns | 7.48 ns | slow_cold | drawn blocks | `driver` |
| setup and hold slack | at least 0 ns | 4.12 / 0.375 ns slow, 5.00 / 0.142 ns fast | Liberty corners, 5% derate | routed controller | `flow` |
| gating_slack_slow, _fast (own) | at least 0 ns | 19.33 ns, 20.10 ns | Liberty corners | routed controller, three clock gates | `flow` |
| unconstrained_endpoints (own) | 0 | 0 | | routed controller | `flow` |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown bits | | RTL in Icarus | `logic` |

Against the run on d4caf80, the power fell from 134.7 to 99.5 uW at tt: the
controller from 65.1 to 35.3 uW and VREF from 64.2 to 58.6 uW (design notes,
"Power cut"). The INL rows did not move, because the preamp is on at the
sampling instant as before (0.314 against 0.315 LSB in the model, 0.254 against
0.256 LSB at the eight inputs, both at fast_hot).

## The drawn blocks

Each block is drawn by one klayout.db script run with `$PYTHON_EXE`, which writes
`build/gds/CELL.gds` from the kit's PCells and labels every port on metal in the
top cell. Each has a configuration of its own in `signoff/`, which runs the kit's
DRC, LVS against the block's schematic, extraction, and one row on the block alone
at every corner. `layout/check_rules.py` measures rule LU.b and the wide-metal
spacing rules on all seven (`make rules`).

| block | configuration | bounding box | wiring, extracted | LVS | own row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|
| `cdac_half` | `signoff/cdac.toml` | 173.76 x 53.98 um | 468.5 fF | 64 devices, 13 ports | cpm_ratio | 0.0077 | 0.0071 | 0.0084 |
| `bootstrap_sw` | `signoff/bootstrap.toml` | 53.70 x 39.54 um | 92.3 fF | 24 devices, 10 ports | ron (at most 300 ohm) | 217 ohm | 251 ohm | 210 ohm |
| `preamp` | `signoff/preamp.toml` | 32.34 x 23.13 um | 51.7 fF | 13 devices, 8 ports | preamp_gain (4 to 5) | 4.479 | 4.882 | 4.016 |
| `strongarm` | `signoff/strongarm.toml` | 11.66 x 17.09 um | 22.2 fF | 27 devices, 7 ports | latch_resolve_time (at most 5 ns) | 0.71 ns | 1.40 ns | 0.48 ns |
| `cdac_driver` | `signoff/cdac_driver.toml` | 20.74 x 8.64 um | 17.9 fF | 20 devices, 22 ports | plate_settling (at most 15 ns) | 7.38 ns | 8.80 ns | 6.42 ns |
| `xl_reset` | `signoff/xl_reset.toml` | 5.56 x 5.18 um | 3.0 fF | 5 devices, 5 ports | xl_settle (at most 70 ns) | 28.8 ns | 41.1 ns | 24.8 ns |
| `decap` | `signoff/decap.toml` | 179.78 x 135.04 um | 1633 fF | 16 devices, 3 ports | decap_capacitance (at least 90 pF) | 99.2 pF | 97.0 pF | 101.2 pF |

Every block ends SIGNOFF PASS with no DRC violation in the same CI run. Each
own row is on the block alone from its extraction, with kit capacitors standing
in for its load: the switch into an array-like load, the preamp into a copy of
the latch input pair, the latch fed 1 mV as from the preamp, each driver output
into its array group through a kit inverter, XL on 2.4 pF from 0.5 V away, and
the decoupling's capacitance at 1 MHz at the operating point.

![cdac_half layout](doc/plots/cdac_half.png)

`layout/cdac_half.py` draws one side: 31 MSB and 32 LSB units of 7 x 7 um and the
MIM part of Ca, each bit group common-centroid about the centre of its half, a
ring of dummy units tied to VSS, substrate ties, TOP and XL on TopMetal1 straps
over their own half only, and the metal part of Ca as a TOP finger beside the XL
spine. `blocks/ca_sizing.py` takes C_L, C_pL and Cu from `cdac_ac` on the extracted
array and gives the MIM side (7.115 um) and finger length (11.56 um) that the
script draws.

![bootstrap_sw layout](doc/plots/bootstrap_sw.png)

`layout/bootstrap_sw.py` draws the switch as one row of devices in their wells:
the main, body and boost-path devices in one isolated p-well (BODY), the devices
sourced at the bottom node in another (BOTTOM), the boost-side PMOS in an n-well on
the boost node (BOOST), and the MIM capacitors above, with the boost capacitor's
bottom plate on the bottom node. The junctions of the two p-wells, 62.9 and
98.1 um^2, stand in `pitsa_core.sp` as 60 and 92 fF (the kit's isolbox device at
0.6 V), and that of the 12.7 um^2 n-well as 10 fF to VSS (the kit's n-well to
substrate junction at 1.0 V).

![preamp layout](doc/plots/preamp.png)

`layout/preamp.py` draws the input pair common-centroid (ABBA with a dummy at each
end), the four tail copies with the bias device in one row, the load resistors
interleaved in two pieces each, and the two output capacitors alike.

![strongarm layout](doc/plots/strongarm.png)

`layout/strongarm.py` draws the latch mirrored about its centre line. The two
cross-coupled nets cross twice, the second crossing turned round, so that each
net passes over once and under once and RN and RP carry the same wiring within
2 aF.

![cdac_driver layout](doc/plots/cdac_driver.png)

`layout/cdac_driver.py` draws one cell for a half (bit columns of 2, 1, 1, 1 and 1
fingers, 1 and 3 um wide in the two large columns and 0.5 and 1.5 um in the
others) and places it twice, so the MSB and LSB halves are alike. Each column is
an NMOS under a PMOS with shared gate fingers, the outputs leave on Metal2 towards
the array and the inputs towards the controller, and the n-well is on VREF. Magic
extracts every finger as a device, so the wide fingers of the large columns keep
the extraction at 24 devices, against 36 with 0.5 and 1.5 um fingers throughout.

![xl_reset layout](doc/plots/xl_reset.png)

`layout/xl_reset.py` draws the SAMPLE_B inverter, the stacked NMOS pair on one
shared strip and the PMOS as two fingers round one XL drain, so XL carries
0.48 fF of the block's wiring.

![decap layout](doc/plots/decap.png)

`layout/decap.py` draws each supply's decoupling as a row of eight pmos PCells of
two 128 x 4 um fingers in its own n-well, with tie columns after every second
device, supply straps on Metal2 and a substrate ring on VSS.

## The model

`model/` is a Python package (`python3 -m model` is the sign-off's `model`
bench). At the corner it is given, it writes its own ngspice decks on the loaded
array (`pitsa_side` with the drawn blocks, the wire estimates and the comparator
on TOP), drives each bottom-plate net in turn and reads its capacitance to TOP and
to XL. It solves the two floating top plates with these (`model/array.py`), so
every bit keeps its own coupling, and prints the lumped C_pM, C_pL, Ca and chi
beside them. The held charge on TOP is not linear in the TOP difference, mostly
through the preamp's input pair: the bench steps TOP_P - TOP_N from -1 to +1 V,
reads the capacitance of everything on each TOP at each step, and turns each
comparison level into the input whose held charge reaches it
(`model/charge.py`). From that it gives the transitions of all 1024 codes, DNL
and INL against the endpoint line, offset and gain error, and the INL at the eight
inputs of `adc_dc` (`model/linearity.py`). It draws 500 differential arrays with
the kit's cap_cmim mismatch, 1% / sqrt(area in um^2) for each device, with a fixed
seed, and takes mean + 3 sigma of max DNL. SNDR at a Nyquist input adds kT/C of
the sampled array and the comparator's input noise, an estimate from `.noise` on
the preamp with its latch in the same bench. A transient of the same array with
`cdac_driver` measures the ten bit weights at TOP, and `dnl_agreement_lsb` is the
difference of the two max DNL figures.

## The controller

`tb/run.sh` is the `logic` bench. `tb/sar_ctrl_tb.sv` converts 454 inputs back to
back around a behavioural converter (`tb/sar_adc_model.sv`): both ends and beyond,
points 0.02 LSB either side of the code edges at every carry, code centres, random
inputs with a fixed seed, idle spells and four resets in mid-conversion. It checks
DOUT, VALID for one clock, DACN against DACP at every change, the SAMPLE edges,
CMP_CLK in cycles 2 to 11 only, the reset state, and the preamp enable, and prints
`failures`. `tb/sar_ctrl_reset_tb.sv` asserts reset at power-up with every input
unknown and in each of the 24 clock phases of a conversion, and counts unknown or
floating output bits for 51 clocks after each release (`unknown_after_reset`).

The controller's contract with the analog core:

| signal | timing |
|---|---|
| SAMPLE | rises on the falling clock edge in cycle 11, falls on the falling edge in cycle 1 |
| CMP_CLK | CLK gated by the kit's `sg13g2_lgcp_1`, pulses in cycles 2 to 11 only |
| CMP_EN | low in reset and idle, rises on the rising edge that starts cycle 1 (half a clock before the SAMPLE fall), falls on the falling edge in cycle 11 with the last decision |
| DACP, VALID | change on falling clock edges |
| DOUT | loads on the falling edge in cycle 11 only, through two `sg13g2_lgcp_1` gates |

The falling-edge registers share two kit inverters (`sg13g2_inv_1`) of at most
eight loads each, instantiated by name like the clock gates.

`flow/run.sh` runs the kit's stock OpenROAD flow (`$FLOW_HOME`) on
sg13g2_stdcell with `flow/config.mk` and `flow/sar_ctrl.sdc`: 24 MHz, a generated
clock on `cmp_clk`, and input and output delays from the analog core's timing.
`flow/bench.sh` is the `flow` bench. It runs the flow on one thread, times the
routed result with OpenROAD at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5% derate, one corner a session, prints the setup and hold
slack of the three clock gates' enables, counts the clock-gate cells and every endpoint
that the timer leaves unconstrained other than the cmp_clk port, reads the route
violations, and checks that `flow/sar_ctrl_cells.sp` is current.
`flow/cells_netlist.py` types that file out of the routed result (generated, not
edited by hand): the kit's cells as SPICE instances and one lumped `cparasitic`
a net with its routed wire capacitance. `adc_power` runs it in place of d_cosim,
from the same VDD. `rtl/sg13g2_lgcp_1.sv` and `rtl/sg13g2_inv_1.sv` are
behavioural models of the kit's clock-gate cell and inverter for Icarus and d_cosim
only; the flow takes the kit's cells. `flow/pre_cts.tcl` leaves out the stock
`repair_clock_inverters` step, which would clone the shared clock inverters next to
every register, and the clock tree is built from `sg13g2_buf_1`.

## Set-up

The project needs `signoff`, the sign-off command installed on the machine. Only
its last line SIGNOFF PASS means signed off. It also needs ngspice 45 built with d_cosim
and its Icarus bridge (`ivlng`), Icarus Verilog 13, Python 3 with NumPy, KLayout
with its Python module (`klayout.db`), Magic and Netgen, OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`.

```
make adc_dc          # builds the controller and the layouts, converts the eight inputs at tt
make gds             # draws every block into build/gds
make rules           # LU.b and the wide-metal spacing rules on the drawn blocks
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
On a clean clone of db07c7a, alone on an 8-core machine, every configuration in
`signoff/` ended SIGNOFF PASS, `pitsa` held all 46 rows in 1097 s and caught its
five planted faults in 198 s, and `.ci/run` took 22.9 minutes, within the 25
minutes aimed at. Its figures equal those of the run on 445e813 in the tables
above, which took 35.7 minutes beside another whole `signoff run` of `pitsa`.

The cost of each bench is one run at tt with `rusage all` after its `tran` line,
in a scratch copy of the deck (`signoff sim ... --corner tt --samples 0 -j 1`),
times the runs that CI makes of it (corners, supply ends, seeds and fault reruns).
The converter benches, the model and the driver bench ran on the tree of b31698a,
whose netlists are those of 445e813, two at a time on an otherwise idle 8-core machine (`adc_supply` beside
`adc_power`, `adc_dc` beside `model`, `adc_powerup` beside `driver`). `flow`,
`logic`, `bootstrap`, `comparator` and `cdac_ac` ran one at a time on the tree of
c6988e9, whose netlists for them are the same, beside up to three other
simulations. Iterations and time points do not depend on the load.

| bench | seconds of one run | iterations | time points (rejected) | runs in CI | minutes |
|---|---|---|---|---|---|
| `adc_supply` | 471 | 345,752 | 134,503 (44,429) | 8 | 62.8 |
| `adc_dc` | 229 | 161,917 | 60,314 (20,191) | 9 | 34.3 |
| `adc_power` | 451 | 28,270 | 9,402 (2,596) | 1 | 7.5 |
| `model` | 73 (command) | | | 6 | 7.3 |
| `flow` | 184 (command) | | | 2 | 6.1 |
| `adc_powerup` | 101 | 73,910 | 27,499 (8,861) | 3 | 5.0 |
| `bootstrap` | 25 to 35 | 36,106 to 37,672 | | 9 | 4.2 |
| `comparator` | 15 | | | 9 | 2.2 |
| `cdac_ac` | 3 | | | 12 | 0.6 |
| `driver` | 10 | 25,825 | 11,943 (351) | 3 | 0.5 |
| `logic` | 2 (command) | | | 2 | 0.1 |
| sum | | | | 64 | 130.6 |

The commands (`model`, `flow`, `logic`) and the AC and offset-search decks are
timed from the start to the end of `signoff sim`. The aim of 100 quiet minutes
for `pitsa` is not met (130.6 minutes, of runs made two at a time), and half of
it is `adc_supply`. The sign-off starts the runs in the order of the rows that
read them, which is the order of the specification's locked limits, so the five
`adc_supply` seeds start last. The design notes ("Run time and solver tolerance") keep what each change of the
benches saved and what was tried and not kept.

## Files

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, the levels above and the Ca sizing |
| `benches/` | ngspice decks, `converter.inc` (clock, controller and core), `residue.inc`, `endpoint.py` |
| `model/` | the converter model and its command bench |
| `rtl/` | controller, its d_cosim wrapper and the simulation models of the two kit cells it instantiates |
| `tb/` | the controller's self-checking testbench, reset test and their bench script |
| `flow/` | the controller's flow configuration, SDC and scripts, and its generated netlist on kit cells |
| `layout/` | one layout script a drawn block and the own rule script |
| `scripts/` | tables of the crossing and mismatch runs, the datasheet's plots |
| `signoff/` | configurations, the copied limits, the corners of the block configurations, the crossing and mismatch configurations, the pending list |
| `tests/` | tests of the measurements and scripts, their cases, the planted faults |
| `doc/` | datasheet and its plots, design review table, design notes, crossing and mismatch records |
