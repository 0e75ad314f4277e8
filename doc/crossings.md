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
slow_cold_fast_passives rose from 218 to 268 ohm, and to 274 ohm once the switch's
well junctions were carried at their drawn sizes, the lowest preamp gain fell
from 4.152 to 4.135 and the slowest decision went from 0.69 to 0.92 ns. The tables
below are typed out by `scripts/crossings_tables.py` from `build/crossings.log`
(generated).

The rows read from `bootstrap` (`pedestal_difference`, `ron`, `ron_flatness`,
`device_voltage`, `device_voltage_supply_ends`, `wake_gate`) and the `bootstrap` table
come from a later run of that bench alone, on the extracted switch with the boost
n-well junction (review finding R16) and the p-well junctions at the drawn well sizes,
its log put through the same script:

```
signoff sim signoff/crossings/crossings.toml bootstrap -j 2 \
  --corner slow_cold_high_supply,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives
```

The other rows and tables are from the last whole run. Before the junctions were
changed, the same command gave `ron_max_ohm` of 234.83, 199.67, 267.70 and 190.54 ohm in
the order of the table, within 0.1 ohm of the last whole run.

The `switch` bench of the switch's own sign-off (a DAC-sized load on TOP and a 130 uA
probe) runs at the three corners only. Run at the four crossings from a scratch
configuration on the extracted switch with the same junctions, it gave 251.6, 206.6,
287.5 and 197.2 ohm, against 241.1, 202.1, 276.1 and 192.8 ohm before.

| row | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| cpm_ratio | at most 0.08 | 0.0300397  | slow_cold_fast_passives | 0.027037 to 0.03004 | met |
| ca_step | at most 0.25 | 0.0105694 LSB | fast_hot_slow_passives | 2.4508e-06 to 0.010569 | met |
| cpm_ratio_supply_ends | at most 0.08 | 0.0300397  | slow_cold_fast_passives vdd=1.08 | 0.027037 to 0.03004 | met |
| pedestal_difference | at most 1 | 0.280173 mV | fast_hot_slow_passives | 0.082738 to 0.28017 | met |
| ron | at most 300 | 273.997 ohm | slow_cold_fast_passives | 195.13 to 274 | met |
| ron_flatness | at most 20 | 12.4357 % | slow_cold_fast_passives | 5.2252 to 12.436 | met |
| device_voltage | at most 1.5 | 1.37097 V | slow_cold_high_supply | 1.1708 to 1.371 | met |
| device_voltage_supply_ends | at most 1.5 | 1.37097 V | slow_cold_high_supply vdd=1.32 | 1.1668 to 1.371 | met |
| wake_gate | at most 100 | 0.000585897 mV | fast_hot_slow_passives vdd=1.32 | 1.8722e-06 to 0.0005859 | met |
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
| ron_max_ohm | 241.41 | 204.39 | 274 | 195.13 |
| ron_min_ohm | 219.52 | 193.25 | 243.69 | 185.44 |
| ron_flatness_pct | 9.9723 | 5.7628 | 12.436 | 5.2252 |
| vterm_max_v | 1.371 | 1.1708 | 1.1769 | 1.3534 |
| boost_first_v | 0.88623 | 0.8641 | 0.86358 | 0.88021 |
| boost_last_v | 0.83693 | 0.81202 | 0.80649 | 0.83323 |
| hold_droop_mv | 0.34263 | 0.35353 | 0.37601 | 0.32403 |
| xl_error_mv | 0.00010041 | 0.00026805 | 7.0294e-05 | 0.00043673 |
| pedestal_low_mv | -3.1586 | -3.14 | -2.7998 | -3.3002 |
| pedestal_high_mv | -3.0759 | -3.0516 | -3.0171 | -3.02 |
| pedestal_diff_mv | 0.082738 | 0.088414 | 0.21727 | 0.28017 |
| in_dip_mv | 10.503 | 6.7408 | 2.4129 | 13.837 |
| hold_charge_fc | 15.438 | 14.121 | 7.578 | 15.291 |
| wake_gate_mv | 3.6216e-06 | 0.0005534 | 1.8722e-06 | 0.0005859 |
| wake_in_ua | 8.0403e-07 | 0.0044577 | 8.0422e-07 | 0.0044578 |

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
