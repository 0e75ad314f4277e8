# PITSA at the crossings of its ranges

The three sign-off corners pair slow devices with the low supply and cold, and fast
devices with the high supply and heat. The specification's ranges also allow the
other pairings, and the passives against the transistors. `make crossings` runs
each block's shortest bench once at four crossings, outside CI:

```
make crossings JOBS=2
# signoff sim signoff/crossings/crossings.toml bootstrap comparator driver cdac_ac \
#   --corner slow_cold_high_supply,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives
```

| crossing | devices | VDD | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|
| slow_cold_high_supply | ss | 1.32 V | -20 C | typical |
| fast_hot_low_supply | ff | 1.08 V | 85 C | typical |
| slow_cold_fast_passives | ss | 1.08 V | -20 C | bcs |
| fast_hot_slow_passives | ff | 1.32 V | 85 C | wcs |

The corner list is `signoff/crossings/crossings.toml`, which includes
`signoff/pitsa.toml`, so the rows are the same. Every bench simulates `cdac_half`,
`bootstrap_sw`, `preamp` and `strongarm` from their extracted layouts (the netlist
in each run folder carries the extraction's coupling capacitors); the drivers, the
XL reset and the decoupling are schematic. The rows with `at = {vdd = [1.08, 1.32]}`
run again at both supply ends.

## Failures met, and what was done

| run | row | figure | cause | now |
|---|---|---|---|---|
| first crossing run of this design | `preamp_gain_high`, `preamp_gain_low` | 5.48 at slow_cold_high_supply, 3.97 at fast_hot_low_supply | the preamp's tail current came from VDD | bias and loads from VREF; own row `preamp_gain_supply_ends` |
| second run, the switch of review finding R11 mended | `device_voltage` | 1.535 V at slow_cold_high_supply | boost capacitor charged to VDD; CTRL lag at sampling start | boost from VREF, 20 fF on the bottom node; own row `device_voltage_supply_ends` |
| same run | `cpm_ratio` | 0.628 at fast_hot_low_supply, 2.009 at fast_hot_slow_passives | AC operating point with the sampling switch on (second solution of its hold latch) | node sets in `cdac_ac`; own row `cpm_ratio_supply_ends` |

The attempts behind each mend are in `doc/design_notes.md`.

## Figures of the last run

Every row is met at every crossing, on the drawn switch, preamp, latch and array.
Against the run on their schematics, the drawn switch's Ron at
slow_cold_fast_passives rose from 218 to 268 ohm, and to 276 ohm once the boost
node's n-well junction was carried (review finding R16), the lowest preamp gain fell
from 4.152 to 4.135 and the slowest decision went from 0.69 to 0.92 ns. The tables
below are typed out by `scripts/crossings_tables.py` from `build/crossings.log`
(generated).

The rows read from `bootstrap` (`pedestal_difference`, `ron`, `ron_flatness`,
`device_voltage`, `device_voltage_supply_ends`, `wake_gate`) and the `bootstrap` table
come from a later run of that bench alone, on the extracted switch with the boost
n-well junction in, its log put through the same script:

```
signoff sim signoff/crossings/crossings.toml bootstrap -j 2 \
  --corner slow_cold_high_supply,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives
```

The other rows and tables are from the last whole run. Before the junction, the same
command gave `ron_max_ohm` of 234.83, 199.67, 267.70 and 190.54 ohm in the order of the
table, within 0.1 ohm of the last whole run.

The `switch` bench of the switch's own sign-off (a DAC-sized load on TOP and a 130 uA
probe) runs at the three corners only. Run at the four crossings from a scratch
configuration on the extracted switch, it gave 252.1, 207.0, 289.4 and 197.2 ohm with
the junction, and 241.1, 202.1, 276.1 and 192.8 ohm without.

| row | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| cpm_ratio | at most 0.08 | 0.0300397  | slow_cold_fast_passives | 0.027037 to 0.03004 | met |
| ca_step | at most 0.25 | 0.0105694 LSB | fast_hot_slow_passives | 2.4508e-06 to 0.010569 | met |
| cpm_ratio_supply_ends | at most 0.08 | 0.0300397  | slow_cold_fast_passives vdd=1.08 | 0.027037 to 0.03004 | met |
| pedestal_difference | at most 1 | 0.259963 mV | fast_hot_slow_passives | 0.052335 to 0.25996 | met |
| ron | at most 300 | 275.735 ohm | slow_cold_fast_passives | 195.19 to 275.74 | met |
| ron_flatness | at most 20 | 12.5455 % | slow_cold_fast_passives | 5.1944 to 12.546 | met |
| device_voltage | at most 1.5 | 1.37077 V | slow_cold_high_supply | 1.1873 to 1.3708 | met |
| device_voltage_supply_ends | at most 1.5 | 1.37077 V | slow_cold_high_supply vdd=1.32 | 1.1845 to 1.3708 | met |
| wake_gate | at most 100 | 0.000585897 mV | fast_hot_slow_passives vdd=1.32 | 1.8702e-06 to 0.0005859 | met |
| resolve_time | at most 5 | 0.9234 ns | slow_cold_fast_passives | 0.4212 to 0.9234 | met |
| preamp_gain_low | at least 4 | 4.13486  | fast_hot_low_supply | 4.1349 to 4.7273 | met |
| preamp_gain_high | at most 5 | 4.72728  | slow_cold_high_supply | 4.1349 to 4.7273 | met |
| preamp_gain_supply_ends | at least 4, at most 5 | 4.13298  | fast_hot_low_supply vdd=1.32 | 4.133 to 4.7317 | met |
| preamp_input_capacitance | at most 50 | 24.5523 fF | fast_hot_slow_passives | 24.102 to 24.552 | met |
| comparator_noise | at most 300 | 237.83 uV | fast_hot_low_supply | 190.1 to 237.83 | met |
| driver_settling | at most 15 | 6.561 ns | slow_cold_fast_passives | 4.77 to 6.561 | met |
| reference_error | at most 0.25 | 7.670087e-05 LSB | fast_hot_slow_passives | 0 to 7.6701e-05 | met |

### `cdac_ac`

| figure | slow_cold_high_supply | fast_hot_low_supply | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|
| cdac_ff | 2409.9 | 2410.8 | 2175 | 2645.8 |
| cpm_ff | 68.403 | 68.431 | 65.335 | 71.535 |
| cpm_ratio | 0.028385 | 0.028386 | 0.03004 | 0.027037 |
| cpm_comparator_ff | 15.454 | 15.543 | 15.424 | 15.61 |
| cpm_switch_ff | 10.04 | 9.9678 | 9.6556 | 10.352 |
| cpm_array_ff | 15.675 | 15.675 | 15.675 | 15.675 |
| cpm_routes_ff | 27.235 | 27.246 | 24.581 | 29.899 |
| cu_ff | 75.401 | 75.429 | 68.052 | 82.781 |
| ca_ff | 79.057 | 79.086 | 71.464 | 86.681 |
| cpl_ff | 38.656 | 39.055 | 37.909 | 39.8 |
| chi | 1.0106 | 1.0106 | 1.0118 | 1.0097 |
| cl_ff | 2450.8 | 2452.1 | 2214.8 | 2688.1 |
| ca_dnl_signed_lsb | -2.4508e-06 | 0.0048852 | -0.0074374 | 0.010569 |
| ca_dnl_lsb | 2.4508e-06 | 0.0048852 | 0.0074374 | 0.010569 |

### `bootstrap`

| figure | slow_cold_high_supply | fast_hot_low_supply | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|
| ron_max_ohm | 241.9 | 204.74 | 275.74 | 195.19 |
| ron_min_ohm | 219.95 | 193.52 | 245 | 185.56 |
| ron_flatness_pct | 9.98 | 5.7976 | 12.546 | 5.1944 |
| vterm_max_v | 1.3708 | 1.1924 | 1.1873 | 1.354 |
| boost_first_v | 0.88648 | 0.86406 | 0.86361 | 0.88032 |
| boost_last_v | 0.8364 | 0.81126 | 0.80506 | 0.83307 |
| hold_droop_mv | 0.34323 | 0.35413 | 0.37662 | 0.32478 |
| xl_error_mv | 0.00010296 | 0.00027038 | 7.0807e-05 | 0.00043674 |
| pedestal_low_mv | -2.9962 | -2.9578 | -2.6108 | -3.1593 |
| pedestal_high_mv | -2.9438 | -2.8984 | -2.8579 | -2.8993 |
| pedestal_diff_mv | 0.052335 | 0.05934 | 0.24708 | 0.25996 |
| in_dip_mv | 9.2225 | 5.7812 | 2.1142 | 12.36 |
| hold_charge_fc | 15.145 | 13.915 | 8.7573 | 14.954 |
| wake_gate_mv | 3.6181e-06 | 0.0005534 | 1.8702e-06 | 0.0005859 |
| wake_in_ua | 8.0349e-07 | 0.0044577 | 8.0378e-07 | 0.0044578 |

### `comparator`

| figure | slow_cold_high_supply | fast_hot_low_supply | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|
| resolve_ns | 0.5464 | 0.5148 | 0.9234 | 0.4212 |
| offset_mv | 0.046387 | 0.05127 | 0.046387 | 0.05127 |
| preamp_gain | 4.7273 | 4.1349 | 4.5637 | 4.2355 |
| preamp_pole_ns | 0.70447 | 0.64329 | 0.60327 | 0.73551 |
| cin_ff | 24.33 | 24.417 | 24.102 | 24.552 |
| ipreamp_ua | 37.223 | 48.945 | 40.593 | 45.325 |
| noise_est_uvrms | 190.1 | 237.83 | 199.92 | 227.82 |

### `driver`

| figure | slow_cold_high_supply | fast_hot_low_supply | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|
| settle_ns | 6.4248 | 5.028 | 6.561 | 4.77 |
| vref_error_lsb | 4.56e-05 | 0 | 7.67e-05 | 7.6701e-05 |
| vref_droop_peak_mv | 5.8038 | 5.6566 | 4.5242 | 7.3311 |
| driver_current_ua | 9.6635 | 9.6573 | 8.8594 | 10.472 |
| vref_idle_ua | 0.083505 | 1.152 | 0.083503 | 1.14 |
