# PITSA with mismatch

`make mismatch` runs the eight-input converter bench `adc_dc` and the comparator
bench with 30 fixed seeds of the kit's device and capacitor mismatch at tt, outside
CI, and types out the summary below with `scripts/mismatch_summary.py`:

```
make mismatch JOBS=3
# signoff sim signoff/mismatch/mismatch.toml adc_dc comparator --corner tt --samples 30
# python3 scripts/mismatch_summary.py build/mismatch/spec
```

Source: schematic of every block except `cdac_half`, which is simulated from its
extracted layout, converter benches at reltol 1e-4. Offset and gain error are
taken against the endpoint line as `benches/endpoint.py` prints them; the
gain error is against a 1.0 V reference at the pins and includes the top-plate
parasitic C_pM, which shrinks the DAC step at TOP by about 2.8% (cpm_ratio).

## Results

- Eight inputs, max error against the endpoint line: 0.68 LSB mean, 0.86 LSB
  worst of 30 seeds (row eight_inputs_mismatch, at most 4 LSB, is held by
  `signoff run` with five of these seeds).
- Offset: -0.18 LSB mean, 2.45 LSB sigma, -5.0 to +4.5 LSB.
- Gain error: 2.78% mean, 0.064% sigma.
- Comparator offset: 1.0 mV mean, 3.81 mV sigma; |mean| + 3 sigma = 12.4 mV
  against its 30 mV budget (own row `comparator_offset_3sigma` of
  `signoff/mismatch/mismatch.toml`, met).
- The supply row with five seeds at reltol 1e-4 (`signoff sim signoff/pitsa.toml
  adc_supply --corner tt --samples 5`): no code moved under the square wave at any
  seed (code_shift_lsb 0), smallest comparator residue 0.24 to 0.46 LSB.

## Summary as typed out by the script (generated)

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| adc_dc.max_error_lsb | 0.681 | 0.139 | 0.000 | 0.857 |
| adc_dc.offset_lsb | -0.183 | 2.451 | -5.000 | 4.500 |
| adc_dc.gain_error_pct | 2.784 | 0.064 | 2.711 | 2.941 |
| adc_dc.sampled_error_lsb | 0.103 | 0.015 | 0.084 | 0.139 |
| adc_dc.residue_min_lsb | 0.038 | 0.027 | 0.001 | 0.100 |
| comparator.offset_mv | 1.016 | 3.808 | -6.321 | 9.783 |

samples: adc_dc 30, comparator 30
comparator offset |mean| + 3 sigma = 12.44 mV against the 30 mV budget

| adc_dc sample | max_error_lsb | offset_lsb | gain_error_pct | sampled_error_lsb | residue_min_lsb |
|---|---|---|---|---|---|
| 1 | 0.7141 | 3 | 2.8263 | 0.108134 | 0.0744349 |
| 2 | 0.7141 | -2 | 2.8263 | 0.106035 | 0.033081 |
| 3 | 0.7141 | -1 | 2.8263 | 0.0835072 | 0.100281 |
| 4 | 0.7142 | -0.5 | 2.7114 | 0.0875008 | 0.0359473 |
| 5 | 0.7141 | 0 | 2.8263 | 0.0973824 | 0.00338939 |
| 6 | 0.7142 | 1.5 | 2.7114 | 0.0978432 | 0.00702993 |
| 7 | 0.7142 | 2.5 | 2.7114 | 0.101478 | 0.00219741 |
| 8 | 0.8571 | 3 | 2.8263 | 0.104909 | 0.0519046 |
| 9 | 0.7142 | 1.5 | 2.7114 | 0.0966656 | 0.0697507 |
| 10 | 0.7142 | 2.5 | 2.7114 | 0.0918016 | 0.0243512 |
| 11 | 0.7142 | -3.5 | 2.7114 | 0.083712 | 0.0137303 |
| 12 | 0.5712 | -1 | 2.8263 | 0.0868864 | 0.0380667 |
| 13 | 0.7142 | -0.5 | 2.7114 | 0.0891392 | 0.0458851 |
| 14 | 0.7141 | 2 | 2.8263 | 0.105779 | 0.0480508 |
| 15 | 0.7141 | 2 | 2.8263 | 0.134861 | 0.0800643 |
| 16 | 0.7142 | -2.5 | 2.7114 | 0.12329 | 0.0188761 |
| 17 | 0.7141 | 0 | 2.8263 | 0.0904704 | 0.022683 |
| 18 | 0.7142 | -0.5 | 2.7114 | 0.139213 | 0.0454694 |
| 19 | 0.5712 | -2 | 2.8263 | 0.111053 | 0.0860589 |
| 20 | 0.7141 | -5 | 2.8263 | 0.0988672 | 0.0189575 |
| 21 | 0.5712 | 0 | 2.8263 | 0.115712 | 0.0433512 |
| 22 | 0.7141 | 0 | 2.8263 | 0.107981 | 0.0474467 |
| 23 | 0.7141 | -1 | 2.8263 | 0.0955392 | 0.0120376 |
| 24 | 0.7141 | -3 | 2.8263 | 0.124109 | 0.0129802 |
| 25 | 0.7142 | -2.5 | 2.7114 | 0.0975872 | 0.0606239 |
| 26 | 0.7142 | 0.5 | 2.7114 | 0.0882176 | 0.000593225 |
| 27 | 0.7142 | 3.5 | 2.7114 | 0.113254 | 0.0228668 |
| 28 | 0.7141 | -2 | 2.8263 | 0.092928 | 0.0648612 |
| 29 | 0.7141 | -5 | 2.8263 | 0.117709 | 0.0497824 |
| 30 | 0.0002 | 4.5 | 2.9412 | 0.112282 | 0.0201189 |

| comparator sample | offset_mv |
|---|---|
| 1 | -3.01026 |
| 2 | 3.03467 |
| 3 | 2.30223 |
| 4 | -1.25732 |
| 5 | 5.64209 |
| 6 | -1.99951 |
| 7 | 2.9663 |
| 8 | -5.99365 |
| 9 | 5.48584 |
| 10 | -0.212402 |
| 11 | -1.73584 |
| 12 | -1.21338 |
| 13 | 1.10108 |
| 14 | 0.0903319 |
| 15 | -3.82079 |
| 16 | 2.61964 |
| 17 | 2.05811 |
| 18 | 9.78272 |
| 19 | 2.26318 |
| 20 | 8.74268 |
| 21 | -6.32081 |
| 22 | 3.52784 |
| 23 | -2.36084 |
| 24 | 0.275879 |
| 25 | 0.231934 |
| 26 | -2.58057 |
| 27 | 3.90869 |
| 28 | 2.18506 |
| 29 | 4.6997 |
| 30 | 0.0561523 |
