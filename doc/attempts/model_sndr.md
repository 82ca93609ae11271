# Attempts on model_sndr

Row: model_sndr, the SNDR of the model with mismatch for a 23 MHz input at -0.5 dBFS and 100 MS/s, 4096 coherent samples, at least 32 dB on seeds 1 to 5 at every corner (`model_sndr.sndr_db`). The model's parameters come from block runs of the extracted core and the schematic blocks at the corner and seed (doc/datasheet.md, section Model).

| Attempt | Model | typical | slow_hot | Run |
|---|---|---|---|---|
| 1 | DC crossings, comparator offsets from one staircase of 0.1 uA | 33.06 dB, seed 1 | 30.43 and 30.72 dB, seeds 1 and 2 | `signoff sim ... model_sndr --samples 2` |
| 1b | crossings at the strobe from the clocked sweep, two-step comparator offsets | | 30.93 and 30.87 dB, seeds 1 and 2 | same |
| 1c | 1b with each comparator input loaded by its core output net's extracted wiring and run at the common mode of its crossings | 30.43 to 32.63 dB, seeds 1 to 5 | 24.39 to 29.16 dB, seeds 1, 3, 4 and 5 (seed 2 gave no value) | the CI run of `signoff run signoff/orrfoldsense.toml`; slow_cold 31.97 to 34.27, fast_cold 30.08 to 33.20 |
| 2 | 1c with the comparators integrating from about 2 ns after the sampling edge to the boost (EQ opens on LDEL in place of the falling edge), the model's currents averaged over that window | | 27.91 to 31.12 dB, seeds 1 to 5 | `signoff sim signoff/orrfoldsense.toml model_sndr --corner slow_hot --samples 5` |
| 3, as built | 2 with the comparator's bistable pair at W=1 L=3 (its nodes near 0.95 V at slow_hot in place of 1.4 V) and equalizer switches of W=1.5 | 31.11 to 34.08 dB, seeds 1 to 5 | 28.33 to 31.13 dB, seeds 1 to 5 | same, at typical and slow_hot; the CI run gives every corner |

The figures name the model's parts by removing one at a time from the parameter file of attempt 1 at slow_hot, seed 1: without comparator offsets the SNDR is 32.60 dB, without the hold step 31.09 dB, without the memory 30.40 dB. The comparator offsets dominate. Their sigma is about 0.35 uA at the input (mostly the boost latch's input pair, whose voltage offset the 0.85 ns of integration before the latch fires turns into current, and the ICC sources), and at slow_hot the differential current at the strobe has only developed to about 0.45 of its settled value on a slope of about 1 uA/LSB, so an offset weighs about 0.7 LSB there against about 0.15 LSB at typical. The extracted output wiring adds a systematic offset of up to 0.3 uA on the outputs whose two nets differ by 10 fF (doc/failures.md).

The wiring of the extracted core on the comparator inputs (80 fF to 190 fF) slows the voltage that the boost latch senses, so its offset weighs more in current, and seed 2 at slow_hot and fast_cold had a comparator beyond the 3 uA of the coarse staircase, so those runs gave no value. That was the state after attempt 1 (the CI run before attempt 2); seed 2 has values since the comparator staircase widens itself for a comparator that does not flip.

## Attempts 2 and 3

A longer delay to the boost (0.85 ns to about 1.6 ns, L=0.7 in the fast boost tap) gave 25.29 to 29.30 dB at slow_hot and was not kept, because it takes that time from the track-and-hold. Block runs of the comparators alone, with mismatch on one device group at a time (mult=1e12 on the others, seed 1, slow_hot), then showed the regeneration pair of the boost latch at 0.63 uA rms and its input pair at 0.30 uA, against 0.14 uA for the ICC sources and 0.10 uA for the bistable pair. Larger regeneration devices (W=4 L=0.9 and W=8 L=1.5) regenerated too slowly and made the offsets larger.

Attempt 2 lets the comparators integrate while the network develops. The equalizer opens on LDEL, about 2.2 ns after the sampling edge, and closes on LDEL again after the decision, so the window grows from 0.85 ns to about 3.6 ns and includes the part of the development before the strobe. The offsets of seed 1 at slow_hot fell from about 0.7 uA rms to 0.4 uA.

Attempt 3 follows from a record of the comparator nodes. With the bistable pair at W=0.5 L=3 its 6.75 uA needed about 1.24 V of gate voltage at slow_hot, the nodes sat at 1.41 V on a 1.62 V supply, and the ICC sources ran in triode. At W=1 the nodes sit near 0.95 V, and the offsets of seeds 1 and 3 fell to 0.22 and 0.28 uA rms. The weak equalizer (W=0.5, about 4 kohm at that level) then left part of the last decision on the nodes over the shorter 5 ns of equalization, so that the fine staircase, which starts closer to the offset than the coarse one, read a different offset; switches of W=1.5 clear it. The same change brings convert at slow_cold from 2 codes to 1 (`signoff sim signoff/orrfoldsense.toml convert --corner slow_cold`, extracted core).

A larger boost input pair (W=24 at L=0.5 or L=1) left the offsets of seed 5 at 0.26 to 0.28 uA rms, so it was not kept. At slow_hot the remaining offsets, about 0.28 uA rms on a slope of about 0.6 uA/LSB as integrated, still weigh about 0.45 LSB, beside a crossing spread of about 0.27 LSB from the network's mismatch and the difference between the crossings as integrated and at DC. Three attempts are recorded, and the row stays in signoff/pending with its best figures.

