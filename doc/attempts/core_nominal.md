# Attempts on core_nominal

Row: core_nominal in signoff/core.toml, the worst crossing error of the core with no mismatch at every corner, at most 0.07 LSB (`core_dc.crossing_error_max_lsb` with `--samples 0`), on the extracted core.

| Attempt | Change | typical | slow_hot | Source |
|---|---|---|---|---|
| first build | one balance source on a fixed tap (R4), tails at W/L 15 | 0.20 LSB | | schematic, `signoff sim ... core_dc --samples 0` |
| 1 | balance split into two half sources, one on the higher of VIN and R3 and one on R7 | 0.10 LSB | 0.26 LSB | schematic, same |
| 2 | tails at W/L 30 from a half-density NBT, so they keep their current at the bottom of the span | 0.098 LSB | 0.143 LSB | schematic, same |
| as built | attempt 2 with the later equalizers, ladder, cascode floor and It = 84 uA | 0.102 LSB | 0.136 LSB | extracted core, the CI run of `signoff run signoff/core.toml` |

Two attempts are recorded; the extracted core reads within about 0.02 LSB of the schematic figures of attempt 2 at every corner (0.091 at slow_cold against 0.090, 0.094 at fast_cold against 0.078), so the rest is the circuit's and not the wiring's. The crossed corners read 0.08 to 0.15 LSB (doc/crossed_corners.md). A third attempt is not made yet, and the row stays in signoff/pending.
