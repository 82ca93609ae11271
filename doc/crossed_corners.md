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

## Results on the cells as built

| Corner | th_settle tau_ns (at most 0.5) | core_dc worst crossing, no mismatch | convert code_error_max (at most 1) | mode_current ratio, at most 0.40 (fast / slow supply current) |
|---|---|---|---|---|
| slow_cold_high | 0.323 | 0.093 LSB | 10 | 0.259 (6.15 / 1.59 mA) |
| fast_hot_low | 0.358 | 0.125 LSB | 1 | 0.268 (6.03 / 1.62 mA) |
| slow_hot_fast_rc | 0.397 | 0.148 LSB | 1 | 0.264 (5.87 / 1.55 mA) |
| fast_cold_slow_rc | 0.295 | 0.084 LSB | 1 | 0.263 (6.30 / 1.66 mA) |
| sf_cold_low | 0.388 | 0.091 LSB | 1 | 0.271 (5.43 / 1.47 mA) |
| fs_hot_low | 0.377 | 0.154 LSB | 2 | 0.263 (5.97 / 1.57 mA) |

## What failed

- Common-mode sources at L = 4.5 um (an earlier sizing): at sf_cold_low the network outputs carried no current, because a long pfet at 4.9 It had no Vsg left at 1.62 V and -20 C. Mended: the sources stay at L = 3 um (doc/failures.md, "Common-mode sources out of gate drive when cold"); core_dc at sf_cold_low now reads 0.091 LSB.
- convert at slow_cold_high reads up to 10 codes off: after the steps from codes 62 and 58 down to codes 6 and 10 the first two samples read 0 or 1, and the settled samples of codes 2, 6 and 10 read one code low. The other inputs convert within one code. Not mended yet; listed in signoff/pending as crossed_slow_cold_high.
- convert at fs_hot_low reads 2 codes off on the first sample after the step from code 6 to 58, the step memory that the locked corners show as well (signoff/pending, step_memory and function_corners); the settled samples of the lower half read one code low.

The worst crossings with no mismatch (0.08 to 0.15 LSB) are of the same size as at the locked corners, where the core_nominal row lists them.
