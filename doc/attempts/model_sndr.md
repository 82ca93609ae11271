# Attempts on model_sndr

Row: model_sndr, the SNDR of the model with mismatch for a 23 MHz input at -0.5 dBFS and 100 MS/s, 4096 coherent samples, at least 32 dB on seeds 1 to 5 at every corner (`model_sndr.sndr_db`). The model's parameters come from block runs of the extracted core and the schematic blocks at the corner and seed (doc/datasheet.md, section Model).

| Attempt | Model | typical | slow_hot | Run |
|---|---|---|---|---|
| 1 | DC crossings, comparator offsets from one staircase of 0.1 uA | 33.06 dB, seed 1 | 30.43 and 30.72 dB, seeds 1 and 2 | `signoff sim ... model_sndr --samples 2` |
| 1b | crossings at the strobe from the clocked sweep, two-step comparator offsets | | 30.93 and 30.87 dB, seeds 1 and 2 | same |
| as built | 1b with each comparator input loaded by its core output net's extracted wiring and run at the common mode of its crossings | 30.43 to 32.63 dB, seeds 1 to 5 | 24.39 to 29.16 dB, seeds 1, 3, 4 and 5 (seed 2 gave no value) | the CI run of `signoff run signoff/orrfoldsense.toml`; slow_cold 31.97 to 34.27, fast_cold 30.08 to 33.20 |

The figures name the model's parts by removing one at a time from the parameter file of attempt 1 at slow_hot, seed 1: without comparator offsets the SNDR is 32.60 dB, without the hold step 31.09 dB, without the memory 30.40 dB. The comparator offsets dominate. Their sigma is about 0.35 uA at the input (mostly the boost latch's input pair, whose voltage offset the 0.85 ns of integration before the latch fires turns into current, and the ICC sources), and at slow_hot the differential current at the strobe has only developed to about 0.45 of its settled value on a slope of about 1 uA/LSB, so an offset weighs about 0.7 LSB there against about 0.15 LSB at typical. The extracted output wiring adds a systematic offset of up to 0.3 uA on the outputs whose two nets differ by 10 fF (doc/failures.md).

The wiring of the extracted core on the comparator inputs (80 fF to 190 fF) slows the voltage that the boost latch senses, so its offset weighs more in current, and seed 2 at slow_hot and fast_cold had a comparator beyond the 3 uA of the coarse staircase, so those runs gave no value. One attempt on the circuit is recorded, and the row stays in signoff/pending. The next attempts act on the circuit: a longer integration before the boost latch fires and larger ICC devices to cut the comparator offset, balanced output routes in the core layout, and faster development of the network so that more of the signal is present at the strobe.
