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
`signoff/pitsa.toml`, so the rows are the same. `cdac_ac` and `bootstrap` simulate `cdac_half` from its extracted layout (the
netlist in each run folder carries the extraction's coupling capacitors);
`comparator` and `driver` are schematic only. The rows
with `at = {vdd = [1.08, 1.32]}` run again at both supply ends.

## Failures met, and what was done

| run | row | figure | cause | now |
|---|---|---|---|---|
| first crossing run of this design | `preamp_gain_high`, `preamp_gain_low` | 5.48 at slow_cold_high_supply, 3.97 at fast_hot_low_supply | the preamp's tail current came from VDD | bias and loads from VREF; own row `preamp_gain_supply_ends` |
| second run, the switch of review finding R11 mended | `device_voltage` | 1.535 V at slow_cold_high_supply | boost capacitor charged to VDD; CTRL lag at sampling start | boost from VREF, 20 fF on the bottom node; own row `device_voltage_supply_ends` |
| same run | `cpm_ratio` | 0.628 at fast_hot_low_supply, 2.009 at fast_hot_slow_passives | AC operating point with the sampling switch on (second solution of its hold latch) | node sets in `cdac_ac`; own row `cpm_ratio_supply_ends` |

The attempts behind each mend are in `doc/design_notes.md`.

## Figures of the last run

Every row is met at every crossing. The tables below are typed out by
`scripts/crossings_tables.py` from `build/crossings.log` (generated, schematic
except `cdac_half`, which is extracted).

| row | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| cpm_ratio | at most 0.08 | 0.0296526  | slow_cold_fast_passives | 0.026781 to 0.029653 | met |
| ca_step | at most 0.25 | 0.0105694 LSB | fast_hot_slow_passives | 2.4508e-06 to 0.010569 | met |
| cpm_ratio_supply_ends | at most 0.08 | 0.0296526  | slow_cold_fast_passives vdd=1.08 | 0.026781 to 0.029653 | met |
| pedestal_difference | at most 1 | 0.248094 mV | fast_hot_slow_passives | 0.028026 to 0.24809 | met |
| ron | at most 300 | 217.989 ohm | slow_cold_fast_passives | 177.5 to 217.99 | met |
| ron_flatness | at most 20 | 10.5178 % | slow_cold_fast_passives | 4.5167 to 10.518 | met |
| device_voltage | at most 1.5 | 1.39629 V | slow_cold_high_supply | 1.3019 to 1.3963 | met |
| device_voltage_supply_ends | at most 1.5 | 1.39629 V | slow_cold_high_supply vdd=1.32 | 1.3019 to 1.3963 | met |
| resolve_time | at most 5 | 0.6917 ns | slow_cold_fast_passives | 0.3458 to 0.6917 | met |
| preamp_gain_low | at least 4 | 4.15178  | fast_hot_low_supply | 4.1518 to 4.7831 | met |
| preamp_gain_high | at most 5 | 4.7831  | slow_cold_high_supply | 4.1518 to 4.7831 | met |
| preamp_gain_supply_ends | at least 4, at most 5 | 4.14998  | fast_hot_low_supply vdd=1.32 | 4.15 to 4.7877 | met |
| preamp_input_capacitance | at most 50 | 27.243 fF | fast_hot_slow_passives | 26.795 to 27.243 | met |
| comparator_noise | at most 300 | 254.548 uV | fast_hot_low_supply | 202.63 to 254.55 | met |
| driver_settling | at most 15 | 6.561 ns | slow_cold_fast_passives | 4.77 to 6.561 | met |
| reference_error | at most 0.25 | 7.670087e-05 LSB | fast_hot_slow_passives | 0 to 7.6701e-05 | met |

### `cdac_ac`

| figure | slow_cold_high_supply | fast_hot_low_supply | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|
| cdac_ff | 2409.9 | 2410.8 | 2175 | 2645.8 |
| cpm_ff | 67.624 | 67.72 | 64.493 | 70.856 |
| cpm_ratio | 0.028061 | 0.028091 | 0.029653 | 0.026781 |
| cpm_comparator_ff | 16.701 | 16.826 | 16.607 | 16.926 |
| cpm_switch_ff | 8.0139 | 7.9731 | 7.6299 | 8.3571 |
| cpm_array_ff | 15.675 | 15.675 | 15.675 | 15.675 |
| cpm_routes_ff | 27.235 | 27.246 | 24.582 | 29.898 |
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
| ron_max_ohm | 205.36 | 182.53 | 217.99 | 177.5 |
| ron_min_ohm | 187.77 | 174.04 | 197.24 | 169.83 |
| ron_flatness_pct | 9.3665 | 4.8765 | 10.518 | 4.5167 |
| vterm_max_v | 1.3963 | 1.306 | 1.3019 | 1.381 |
| boost_first_v | 0.91766 | 0.90021 | 0.90419 | 0.91225 |
| boost_last_v | 0.90284 | 0.88389 | 0.88641 | 0.89791 |
| hold_droop_mv | 0.0035125 | 0.016736 | 0.0050549 | 0.01715 |
| xl_error_mv | 0.00053495 | 0.00038086 | 0.00043331 | 0.0004369 |
| pedestal_low_mv | -3.3136 | -3.1548 | -3.017 | -3.4026 |
| pedestal_high_mv | -3.2488 | -3.1268 | -3.1909 | -3.1545 |
| pedestal_diff_mv | 0.06484 | 0.028026 | 0.17396 | 0.24809 |
| in_dip_mv | 15.946 | 8.1386 | 4.4609 | 15.663 |
| hold_charge_fc | 10.414 | 8.8914 | 9.1372 | 9.7155 |

### `comparator`

| figure | slow_cold_high_supply | fast_hot_low_supply | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|
| resolve_ns | 0.4321 | 0.4207 | 0.6917 | 0.3458 |
| offset_mv | 0.0024414 | -0.0024414 | 0.0024414 | 0.0024414 |
| preamp_gain | 4.7831 | 4.1518 | 4.6209 | 4.2516 |
| preamp_pole_ns | 0.59068 | 0.54181 | 0.50044 | 0.626 |
| cin_ff | 27.099 | 27.051 | 26.795 | 27.243 |
| ipreamp_ua | 37.781 | 49.373 | 41.273 | 45.7 |
| noise_est_uvrms | 202.63 | 254.55 | 214.03 | 242.86 |

### `driver`

| figure | slow_cold_high_supply | fast_hot_low_supply | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|
| settle_ns | 6.4248 | 5.028 | 6.561 | 4.77 |
| vref_error_lsb | 4.56e-05 | 0 | 7.67e-05 | 7.6701e-05 |
| vref_droop_peak_mv | 5.8038 | 5.6566 | 4.5242 | 7.3311 |
| driver_current_ua | 9.6635 | 9.6573 | 8.8594 | 10.472 |
| vref_idle_ua | 0.083505 | 1.152 | 0.083503 | 1.14 |
