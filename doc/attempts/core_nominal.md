# Attempts on core_nominal

Row: core_nominal in signoff/core.toml, the worst crossing error of the core with no mismatch at every corner, at most 0.07 LSB (`core_dc.crossing_error_max_lsb` with `--samples 0`), on the extracted core.

| Attempt | Change | typical | slow_cold | slow_hot | fast_cold | Source |
|---|---|---|---|---|---|---|
| first build | one balance source on a fixed tap (R4), tails at W/L 15 | 0.20 LSB | | | | schematic, `signoff sim ... core_dc --samples 0` |
| 1 | balance split into two half sources, one on the higher of VIN and R3 and one on R7 | 0.10 LSB | | 0.26 LSB | | schematic, same |
| 2 | tails at W/L 30 from a half-density NBT, so they keep their current at the bottom of the span | 0.098 LSB | 0.090 LSB | 0.143 LSB | 0.078 LSB | schematic, same |
| as built | attempt 2 with the later equalizers, ladder, cascode floor and It = 84 uA | 0.102 LSB | 0.091 LSB | 0.136 LSB | 0.094 LSB | extracted core, the CI run of `signoff run signoff/core.toml` |
| as built | the same cells | 0.1019 LSB | 0.0929 LSB | 0.1446 LSB | 0.0951 LSB | schematic, `signoff sim signoff/core.toml core_dc --corner C --samples 0 --schematic` |
| 3 | a quarter unit more from the far folder on outputs 4i+1 and 4i+3, four units in series on one gate, drawn | 0.0664 LSB | 0.0548 LSB | 0.1005 LSB | 0.0586 LSB | extracted core, `signoff run -j 2 signoff/core.toml` |
| 3 | the same cells | 0.0664 LSB | 0.0568 LSB | 0.1095 LSB | 0.0596 LSB | schematic, `signoff sim signoff/core.toml core_dc --corner C --samples 0 --schematic` |

The extracted core reads within about 0.02 LSB of the schematic at every corner, so the rest is the circuit's and not the wiring's. The crossed corners read 0.08 to 0.15 LSB (doc/crossed_corners.md).

## Attempt 3

The errors of the as-built core have two parts. The first is a pattern of period 4 that is the same at every corner. Outputs 4i+1 sit about 0.04 LSB below the mean of their neighbours and outputs 4i+3 about 0.04 LSB above it, because the folded signal bends toward its fold peaks over the 4 LSB between two folder crossings and the 9:3 split of the network then pulls the interpolated crossings toward the folder crossings. The pattern does not follow the pair inversion level (pairs at W/L 60/0.333 and 120/0.167 gave the same -0.040 and +0.039 LSB at typical), and outputs recomputed from the diode currents with other averaging weights keep it, so it is corrected in the interpolation weights. Attempt 3 gives each of these outputs a quarter unit more from its far folder, made of four units in series on one gate so that it stays in the unit's model bin. The pattern falls below 0.01 LSB at every corner, and typical, slow_cold and fast_cold meet the row on the schematic.

The second part is a shift that depends on the fold, and it keeps slow_hot at 0.1095 LSB, with the third fold between -0.09 and -0.11 LSB. The folder crossings were read from the currents of the network diodes, which give the network output crossings within 0.007 LSB, and the shift has four sources:

| Source | Size | Remedy and why it was not taken |
|---|---|---|
| The bench drives the ladder ends through 1 ohm, and the 1.6 kohm ladder drops 0.6 mV at each end | taps from +0.08 LSB at T0 to -0.08 LSB at T32 (typical), so +0.04 to -0.04 LSB over the span | A ladder of twice the resistance halves it, but its taps settle too slowly after a full-scale step, which is why the ladder went from 3.2 to 1.6 kohm. Trimming the end segments would only fit this bench. |
| Tail current rises with the tail drain voltage, steeply at the bottom of the span, where the drains sit at 0.17 V (slow_cold) to 0.23 V (slow_hot) | at slow_hot and folder level, +0.11 LSB on R2 against -0.02 LSB with ideal tails, and -0.09 LSB on R4 against -0.05 LSB | With a linear tail slope g, the balance that each crossing needs steps as 4, 5, 5, 6, 6 and 7 times g times 125 mV over the crossings on R1 to R6. Sources that follow the higher of VIN and a tap can only rise monotonically, so they leave at least a quarter of g times 125 mV on alternate crossings. A balance of a quarter on VIN, a quarter on the higher of VIN and R4 and a half on R7 brought the first fold at slow_hot from +0.11 to +0.02 LSB at folder level but left the worst crossing at 0.109 LSB, so it was not kept. Cascoded tails have no headroom at 0.17 V. |
| The neighbour pairs steer only about 91 % (typical) and 85 % (slow_hot) of their tail current at 125 mV, and the neighbour below VIN, whose source sits 125 mV lower, leaks more than the one above through the body effect | every crossing moves the same way, about -0.02 LSB at typical and -0.04 to -0.05 LSB at slow_hot | A balance source cannot correct it, because it moves the crossings of rising and falling folds in opposite directions. Pairs with their bodies tied to their sources (isolated p-wells) remove it, but in the schematic with ideal tails they doubled the error of the crossing at 64 LSB (below), so that end needs a pair above R7 as well. |
| The crossing at 64 LSB (folder 0, pair on R6) has a second neighbour below it and none above | +0.15 LSB at folder level, slow_hot, carried by outputs 13 to 15 of the last fold | A pair on T32 for folder 0 would give it the missing neighbour, and it would change the balance that the folder needs. |

Attempt 3 was checked with mismatch on the schematic at typical over seeds 1 to 20 (`signoff sim signoff/core.toml core_dc --corner typical --samples 20 --schematic -j 2`). The correction factor averages 1.196 against 1.177 for the as-built schematic, and the worst crossing averages 0.799 LSB against 0.773 LSB (10 of 20 seeds above 0.75 LSB in both). The added devices shift the order of the mismatch draws, so the two sets are different draws, and both differences are well inside the spread from seed to seed (sigma 0.11 and 0.18). The supply current of the core_dc deck is unchanged (5.045 mA, the VDD current at typical averaged over the sweep) and the output common mode rises by 0.1 uA.

The layout draws each trim as one island of four fingers in the mirror array of its gate's diode, next to a unit of its own output, so that the stack shares that unit's drain and its inner nodes need no wire. DRC and LVS pass, and the extracted core meets the row at typical, slow_cold and fast_cold. Every array row is four fingers longer, which makes the network 223.5 um wide in place of 207.9 um and lengthens the output tracks that cross the stacks. The extracted wiring of the 32 output nets rises by 0.2 to 10.9 fF, from a mean of 133.0 to 139.3 fF, and the largest difference between the P and N net of one output goes from 10.25 to 10.48 fF. A layout with the stacks at the outer ends of the quarters and every unit turned drain first read a mean of 140.0 fF and up to 21.5 fF more on a trimmed output, so it was not kept. The row stays in signoff/pending for slow_hot.
