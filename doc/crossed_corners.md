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

The columns come from two runs. th_settle and core_dc ran on the cells with the stronger equalizers and the 1.6 kohm ladder, before the cascode floor (which changes neither the hold node's load nor the core with no mismatch: 0.102 against 0.103 LSB at typical on the extracted core). convert and mode_current ran again on the cells with the cascode floor at It = 90 uA; the built It is 84 uA, which was not run at these corners (the current ratio does not depend on It, and the supply currents scale with it).

| Corner | th_settle tau_ns (at most 0.5) | core_dc worst crossing, no mismatch | convert code_error_max (at most 1) | mode_current ratio, at most 0.40 (fast / slow supply current) |
|---|---|---|---|---|
| slow_cold_high | 0.323 | 0.093 LSB | 10 | 0.258 (6.53 / 1.69 mA) |
| fast_hot_low | 0.358 | 0.125 LSB | 1 | 0.268 (6.39 / 1.71 mA) |
| slow_hot_fast_rc | 0.397 | 0.148 LSB | 1 | 0.264 (6.23 / 1.65 mA) |
| fast_cold_slow_rc | 0.295 | 0.084 LSB | 1 | 0.263 (6.68 / 1.75 mA) |
| sf_cold_low | 0.388 | 0.091 LSB | 1 | 0.270 (5.79 / 1.57 mA) |
| fs_hot_low | 0.377 | 0.154 LSB | 1 | 0.263 (6.34 / 1.67 mA) |

Before the cascode floor, convert read 10 codes at slow_cold_high as well and 2 at fs_hot_low (the first sample after the step from code 6 to 58 read 60).

## What failed

- Common-mode sources at L = 4.5 um (an earlier sizing): at sf_cold_low the network outputs carried no current, because a long pfet at 4.9 It had no Vsg left at 1.62 V and -20 C. Mended: the sources stay at L = 3 um (doc/failures.md, "Common-mode sources out of gate drive when cold"); core_dc at sf_cold_low now reads 0.091 LSB.
- convert at slow_cold_high (ss, 1.98 V, -20 C) reads up to 10 codes off: the first sample after each step down to codes 6, 10 and 14 reads 0, 0 and 19, and codes 2, 6 and 10 read one low when settled (the hold step is about -6 mV at the bottom of the span there). A transient of that run with the comparator nodes saved shows why: after a full-scale downward step the pair source nodes fall at It over their capacitance, the folding nodes take the surplus of the common-mode sources and pass it through the cascodes, and the network diodes' common mode is still high at the strobe; the network outputs then sink more than the comparators' ICC sources give, the comparator inputs sit near 0.45 V in place of 0.68 V, the boost latch input pair barely conducts and the latch does not decide within the boost phase, so the SR latch keeps the previous sample's state. Not mended yet; listed in signoff/pending as crossed_slow_cold_high.
- convert at fs_hot_low read 2 codes off on the first sample after the step from code 6 to 58 before the cascode floor, and 1 with it.

The worst crossings with no mismatch (0.08 to 0.15 LSB) are of the same size as at the locked corners, where the core_nominal row lists them.
