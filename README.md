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
is drawn yet). The model rows, the logic rows and the drawn array are not built
yet and stand in `signoff/pending`, which CI prints.

RESULTS_TABLE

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
configuration in `signoff/`. It fails on SIGNOFF FAIL or ERROR.

One `adc_dc` run at tt (eight conversions, about 4.2 us of the whole converter)
takes CPU_SECONDS CPU seconds on this machine, measured with `time` around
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
