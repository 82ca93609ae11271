# Crossed corners

The locked corners pair slow devices with low supply and fast devices with cold and high supply. The shortest bench of each block was run once, outside CI, at the crossings that the specification's ranges allow, by `make crossed` (`python3 scripts/crossed_corners.py --benches th_settle,core_dc,convert,mode_current -j 6`). The script makes its own configuration under build/crossed, which simulates every block from its schematic, the core included (no extracted wiring), with no mismatch.

| Corner | Devices | VDD | Temperature | R and C |
|---|---|---|---|---|
| slow_cold_high | ss | 1.98 V | -20 C | high |
| fast_hot_low | ff | 1.62 V | 100 C | low |
| slow_hot_fast_rc | ss | 1.62 V | 100 C | low |
| fast_cold_slow_rc | ff | 1.98 V | -20 C | high |
| sf_cold_low | sf | 1.62 V | -20 C | typical |
| fs_hot_low | fs | 1.62 V | 100 C | typical |

## Results

Every column comes from one run of `make crossed` on the cells as built, with the comparators' common-mode floor (`python3 scripts/crossed_corners.py --benches th_settle,core_dc,convert,mode_current -j 8`).

| Corner | th_settle tau_ns (at most 0.5) | core_dc worst crossing, no mismatch | convert code_error_max (at most 1) | mode_current ratio, at most 0.40 (fast / slow supply current) |
|---|---|---|---|---|
| slow_cold_high | 0.308 | 0.055 LSB | 1 | 0.259 (6.18 / 1.60 mA) |
| fast_hot_low | 0.350 | 0.090 LSB | 1 | 0.267 (6.08 / 1.62 mA) |
| slow_hot_fast_rc | 0.384 | 0.111 LSB | 1 | 0.263 (5.92 / 1.56 mA) |
| fast_cold_slow_rc | 0.284 | 0.049 LSB | 1 | 0.263 (6.33 / 1.67 mA) |
| sf_cold_low | 0.378 | 0.055 LSB | 1 | 0.268 (5.53 / 1.48 mA) |
| fs_hot_low | 0.363 | 0.118 LSB | 1 | 0.262 (6.02 / 1.58 mA) |

Every block works at every crossed corner. The worst crossings with no mismatch (0.05 to 0.12 LSB) are of the same size as at the locked corners, where the core_nominal row lists them.

## What failed

- Common-mode sources at L = 4.5 um (an earlier sizing): at sf_cold_low the network outputs carried no current, because a long pfet at 4.9 It had no Vsg left at 1.62 V and -20 C. Mended: the sources stay at L = 3 um (doc/failures.md, "Common-mode sources out of gate drive when cold").
- convert at slow_cold_high (ss, 1.98 V, -20 C) read up to 10 codes off: after a full-scale downward step the network outputs sank more than the comparators' ICC sources gave, the comparator inputs fell to about 0.45 V, the boost latch did not decide, and the first sample kept the previous word (codes 6, 10 and 14 read 0, 0 and 19). Mended by the comparators' common-mode floor (doc/failures.md, "Comparators undecided after a downward step at 25 MS/s"); the case is kept as the row function_crossed of `signoff/crossed.toml`, which runs convert at that corner on the extracted core in CI.
- convert at fs_hot_low read 2 codes off on the first sample after the step from code 6 to 58 before the cascode floor, and 1 with it.
