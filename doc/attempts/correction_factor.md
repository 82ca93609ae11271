# Attempts on correction_factor_schematic

Row: correction_factor_schematic, the rms crossing error with AVG_EN low over that with AVG_EN high, as the mean of the ratios of seeds 1 to 20 at typical, at least 1.2 on the schematic core (`signoff run signoff/schematic.toml`, `core_dc.correction_factor`). The specification states this row on schematic transistors. The same figure on the extracted core is the locked row correction_factor of signoff/orrfoldsense.toml. The earlier attempts on both crossing rows are in [crossing_error.md](crossing_error.md).

Every figure below comes from `signoff sim signoff/schematic.toml core_dc --corner typical` (seeds 1 to 20) on the cells with the comparators' common-mode floor. The dynamic figures come from `signoff sim signoff/orrfoldsense.toml BENCH --schematic`, so they are schematic figures too and are compared only with the same runs of the circuit as built.

| Attempt | Change | Mean ratio | Worst crossing, seeds 1 to 20 | Dynamic figures against the circuit as built |
|---|---|---|---|---|
| as built | | 1.174 | 0.63 to 0.95 LSB | |
| 1 | pairs at the same 20 um2 in stronger inversion (W=60 L=0.333) | 1.171 | 0.69 to 1.06 LSB | not run |
| 1 | pairs at the same 20 um2 in deeper weak inversion (W=120 L=0.167) | 1.176 | 0.59 to 0.93 LSB | not run |
| 2 | neighbour-branch units of four times the gate area at the same current (W=0.45 L=4.2, twice as many) | 1.218 | 0.58 to 0.92 LSB | model_sndr, seeds 1 to 5: 0.72 dB lower at typical and 0.38 dB lower at slow_hot on average, developed fraction 0.50 against 0.70 at typical; step_memory 1.37 against 0.63 LSB at slow_hot and 1.25 against 0.70 at slow_cold |
| 3 | neighbour-branch units of twice the gate area (W=0.635 L=2.965) | 1.209 | 0.59 to 0.92 LSB | model_sndr about 0.17 dB lower at typical and at slow_hot on average, developed fraction 0.62 against 0.70 at typical; step_memory 0.89 against 0.63 LSB at slow_hot and 0.94 against 0.70 at slow_cold |

The circuit as built stays. Attempts 2 and 3 meet the row but worsen step_memory, a listed miss, by 35 % to 116 %. In attempt 2, a single W=0.9 L=4.2 device in place of the pair of W=0.45 L=4.2 devices gave 1.227. With no mismatch the crossings of attempts 2 and 3 moved by less than 0.001 LSB at the four corners.

Before the floor the same bench read 1.196, and 1.188 with a first form of the floor whose followers were nfet_01v8. The floor's replica lies in the bias block, which the deck instantiates ahead of the core, so the same seeds now draw other values for the core's devices. The seed ratios spread about 0.1, so a mean of 20 carries about 0.02 of sampling error.

## Why the row stays open

The folder errors (pairs, tails and common-mode sources) are averaged at a ratio of about 1.2. The specification fixes the one-third neighbour weights and the fold-by-4 spacing, and the pair inversion level (attempt 1) moves this ratio down in both directions. The network's own branch errors are not averaged. Their weight falls with the larger slope that the neighbour signal gives, but the neighbour branches add their own mismatch, so the network reads about 1.27 (budget table, doc/budget.md). Only that part can rise, by matching the neighbour branches better. Their gate area then loads the diode nodes, and the developed fraction and the step memory suffer for it, because the network is held by its speed, accuracy and power bound (doc/budget.md). The ladder and the systematic error, about 0.04 LSB rms with no mismatch, are not averaged at all and pull the ratio towards 1.
