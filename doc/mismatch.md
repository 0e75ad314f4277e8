# PITSA with mismatch

`make mismatch` runs the eight-input converter bench `adc_dc` and the comparator
bench with 30 fixed seeds of the kit's device and capacitor mismatch at tt, outside
CI, and types out the summary below with `scripts/mismatch_summary.py`:

```
make mismatch JOBS=3
# signoff sim signoff/mismatch/mismatch.toml adc_dc comparator --corner tt --samples 30
# python3 scripts/mismatch_summary.py build/mismatch/spec
```

Source: the run of 2026-12-25 on the tree of commit cc80ad8 with the mended
`benches/endpoint.py`. The sampling switches, the preamp, the latch and the DAC
arrays are simulated from their extracted layouts, and the drivers, the XL resets
and the decoupling from their schematics. Converter benches run at reltol 1e-4.
Offset and gain error are taken against the endpoint line as `benches/endpoint.py`
prints them. The gain error is against a 1.0 V reference at the pins and includes
the top-plate parasitic C_pM, which shrinks the DAC step at TOP by about 2.8%.

In that run the post-processing of 13 of the 30 `adc_dc` seeds stopped with
"last residue is N steps from its level": `benches/endpoint.py` then required each
last residue within 1.5 DAC steps of zero, and the comparator's offset moves every
residue by the same voltage, up to 4.5 steps here. The check now takes the residues'
spread about their common centre (design notes, "Benches"). The simulations were
kept, and the post was rerun on each of the 30 run folders with
`SIGNOFF_DIR=FOLDER python3 benches/endpoint.py > FOLDER/post.log` before the
summary was typed out. The comparator part ran as it stands.

## Results

- Eight inputs, max error against the endpoint line: 0.61 LSB mean, 0.86 LSB
  worst of 30 seeds (row eight_inputs_mismatch, at most 4 LSB, is held by
  `signoff run` with five of these seeds).
- INL at the eight inputs, each placed from its last two residues: 0.23 LSB mean,
  0.40 LSB worst of 30 seeds. The row eight_input_inl (at most 0.5 LSB) is held at
  the three corners without mismatch.
- Offset: 0.12 LSB mean, 1.98 LSB sigma, -4.0 to +4.0 LSB.
- Gain error: 2.85% mean, 0.049% sigma.
- Comparator offset with the extracted preamp and latch: -0.35 mV mean, 4.98 mV
  sigma, mean - 3 sigma -15.27 mV and mean + 3 sigma +14.58 mV, against its 30 mV
  budget (own row `comparator_offset_3sigma` of `signoff/mismatch/mismatch.toml`,
  met). On the schematics the sigma was 3.81 mV, also over 30 seeds. Two sets of
  30 draws from one distribution give a sigma ratio of 1.31 or more with p near
  0.15 (two-sided, counted over 400,000 pairs of 30 normal draws with a fixed
  seed), so the two runs do not show that the extraction raises the offset. More
  seeds were not run.

The comparator part was run again once the controller woke the preamp a clock
before the first decision, and the comparator bench decides half a clock after a
wake: `signoff sim signoff/mismatch/mismatch.toml comparator --corner tt --samples 30`
on the tree of commit 5c7148a, with the preamp and the latch extracted. It gave
-0.34 mV mean and 4.97 mV sigma (-12.69 to +6.64 mV), mean - 3 sigma -15.26 mV and
mean + 3 sigma +14.58 mV, so the wake leaves the offset as it was within 0.02 mV a
seed. The `adc_dc` part was not run again. Later commits change no device or
source of the comparator bench, only one of its comments.

## Summary as typed out by the script (generated)

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| adc_dc.max_error_lsb | 0.609 | 0.348 | 0.000 | 0.857 |
| adc_dc.offset_lsb | 0.117 | 1.977 | -4.000 | 4.000 |
| adc_dc.gain_error_pct | 2.853 | 0.049 | 2.826 | 2.941 |
| adc_dc.sampled_error_lsb | 0.074 | 0.011 | 0.055 | 0.102 |
| adc_dc.residue_min_lsb | 0.030 | 0.031 | 0.002 | 0.164 |
| adc_dc.inl_inputs_max_lsb | 0.226 | 0.065 | 0.091 | 0.402 |
| comparator.offset_mv | -0.346 | 4.976 | -12.712 | 6.638 |

samples: adc_dc 30, comparator 30
comparator offset |mean| + 3 sigma = 15.27 mV against the 30 mV budget

| adc_dc sample | max_error_lsb | offset_lsb | gain_error_pct | sampled_error_lsb | residue_min_lsb | inl_inputs_max_lsb |
|---|---|---|---|---|---|---|
| 1 | 0.0002 | 0.5 | 2.9412 | 0.0764416 | 0.0221732 | 0.2174 |
| 2 | 0.0002 | -1.5 | 2.9412 | 0.0737792 | 0.0227983 | 0.2098 |
| 3 | 0.0002 | 0.5 | 2.9412 | 0.0845824 | 0.0233032 | 0.1959 |
| 4 | 0.7141 | 1 | 2.8263 | 0.0893952 | 0.0640282 | 0.1469 |
| 5 | 0.8571 | -1 | 2.8263 | 0.0786944 | 0.0370716 | 0.2027 |
| 6 | 0.7141 | -4 | 2.8263 | 0.0766976 | 0.0170155 | 0.2932 |
| 7 | 0.0002 | 1.5 | 2.9412 | 0.0660992 | 0.00448787 | 0.1534 |
| 8 | 0.8571 | 0 | 2.8263 | 0.0761344 | 0.0298455 | 0.2778 |
| 9 | 0.8571 | 1 | 2.8263 | 0.081408 | 0.0195434 | 0.1564 |
| 10 | 0.0002 | 2.5 | 2.9412 | 0.0805888 | 0.0150485 | 0.2226 |
| 11 | 0.7141 | 2 | 2.8263 | 0.0830976 | 0.022757 | 0.2565 |
| 12 | 0.7141 | 4 | 2.8263 | 0.0722432 | 0.00719218 | 0.3517 |
| 13 | 0.8571 | -1 | 2.8263 | 0.081152 | 0.0127925 | 0.1728 |
| 14 | 0.7141 | 2 | 2.8263 | 0.0787456 | 0.0147572 | 0.2263 |
| 15 | 0.8571 | -1 | 2.8263 | 0.0562688 | 0.020734 | 0.2093 |
| 16 | 0.8571 | -1 | 2.8263 | 0.0830464 | 0.0278543 | 0.3114 |
| 17 | 0.0002 | 1.5 | 2.9412 | 0.0758272 | 0.0477206 | 0.2583 |
| 18 | 0.8571 | 0 | 2.8263 | 0.0889344 | 0.0209698 | 0.2615 |
| 19 | 0.0002 | 2.5 | 2.9412 | 0.0807424 | 0.00807307 | 0.177 |
| 20 | 0.8571 | 1 | 2.8263 | 0.073984 | 0.018393 | 0.3051 |
| 21 | 0.8571 | -3 | 2.8263 | 0.0713728 | 0.0399956 | 0.2411 |
| 22 | 0.7141 | -1 | 2.8263 | 0.101888 | 0.163606 | 0.4023 |
| 23 | 0.8571 | 4 | 2.8263 | 0.06144 | 0.0389129 | 0.2121 |
| 24 | 0.7141 | -1 | 2.8263 | 0.0644096 | 0.0148447 | 0.1804 |
| 25 | 0.8571 | 0 | 2.8263 | 0.0629248 | 0.00172903 | 0.2532 |
| 26 | 0.8571 | 0 | 2.8263 | 0.0678912 | 0.0758375 | 0.1714 |
| 27 | 0.7141 | -1 | 2.8263 | 0.0586752 | 0.00366002 | 0.2429 |
| 28 | 0.7141 | -3 | 2.8263 | 0.0546816 | 0.0470447 | 0.1965 |
| 29 | 0.8571 | 1 | 2.8263 | 0.0574976 | 0.00883656 | 0.0909 |
| 30 | 0.7141 | -3 | 2.8263 | 0.0682496 | 0.0358834 | 0.1809 |

| comparator sample | offset_mv |
|---|---|
| 1 | -0.383302 |
| 2 | 6.63818 |
| 3 | 4.44092 |
| 4 | -0.76416 |
| 5 | 2.82959 |
| 6 | 1.35985 |
| 7 | -12.7124 |
| 8 | -0.00244141 |
| 9 | 0.461427 |
| 10 | 2.66357 |
| 11 | -7.91748 |
| 12 | -3.5669 |
| 13 | -2.37548 |
| 14 | 3.32275 |
| 15 | -2.65381 |
| 16 | 3.4253 |
| 17 | 4.93409 |
| 18 | 3.31298 |
| 19 | 3.72803 |
| 20 | 6.57959 |
| 21 | -0.729982 |
| 22 | -6.19873 |
| 23 | -4.77294 |
| 24 | -9.6167 |
| 25 | -1.42822 |
| 26 | 4.06982 |
| 27 | 1.45752 |
| 28 | -5.75928 |
| 29 | 5.40283 |
| 30 | -6.13525 |
