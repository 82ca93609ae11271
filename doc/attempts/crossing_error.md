# Attempts on crossing_error and correction_factor

Rows: crossing_error (worst untrimmed crossing at most 0.75 LSB on each of seeds 1 to 20) and correction_factor (mean of seeds 1 to 20 at least 1.2). Every figure below is from the schematic cells, simulated by `signoff sim signoff/orrfoldsense.toml core_dc --corner typical -j 4` (seeds 1 to 20 at typical, the transient sweep of `benches/core_dc.sp`), unless the line says otherwise.

| Attempt | Change | Worst crossing, seeds 1 to 20 | Seeds over 0.75 LSB | Correction factor, mean | Mean rms crossing error |
|---|---|---|---|---|---|
| first build | network units W=0.6 L=0.6 at It = 60 uA (DC sweep of that build, from its CI run) | 0.74 to 1.56 LSB | 19 | 1.146 | 0.440 LSB |
| 1 | network units W=0.45 L=2.1 (gm/Id about 9) as m copies of one device, diode pairs and folding nodes equalized while tracking, It = 90 uA, split balance source, tails at W/L 30, comparator ICC at L=4 | 0.51 to 1.02 LSB | 14 | 1.192 | 0.328 LSB |
| 2 | as 1, with the pairs at 25 um2 (W=100 L=0.25) and the common-mode sources at L=4.5 | 0.47 to 0.89 LSB | 9 | 1.187 | 0.284 LSB |
| 3 | as 1, with the common-mode sources at L=4.5 | 0.52 to 0.96 LSB | 13 | 1.191 | 0.317 LSB |

Attempt 1 is the circuit as built. Attempts 2 and 3 were not kept.

On the extracted core (`signoff sim signoff/orrfoldsense.toml core_dc --corner typical -j 4`, seeds 1 to 20), attempt 1 with the stronger equalizers and the 1.6 kohm ladder read 0.49 to 1.05 LSB, 8 seeds over 0.75, correction factor 1.210 and mean rms 0.317 LSB. The cascode floor that the step response then needed (doc/failures.md, "Held voltage rose during hold after a large upward step") adds two sinks and five source fingers on each folder side, and the same seeds read 0.55 to 1.13 LSB, 12 seeds over 0.75, correction factor 1.223 and mean rms 0.331 LSB; the core with no mismatch reads the same as before (0.102 LSB at typical). The new devices also move every later device's draw for a given seed, so part of that difference is a different sample of the same spread.

Attempt 2: With 25 um2 pairs the hold node carries about 5.8 pF, and th_settle at slow_cold read 0.4998 ns with a switch 1.4 times as wide and 0.48 ns with one twice as wide (schematic, `signoff sim ... th_settle --corner slow_cold`), against 0.5 ns before any layout wiring; the wider switch also raised the hold step to +6.5 mV at 1.3 V at slow_hot and the converter read code 59 for 58 there. The extracted core adds 374 fF of wiring on VIN, which the 20 um2 pairs leave room for and the 25 um2 pairs do not.

Attempt 3: the longer common-mode sources need more gate drive than the 1.62 V supply leaves at -20 C. At sf, 1.62 V and -20 C the network outputs carried no current (core_dc with no mismatch at that crossed corner found no crossing 41), and at slow_cold the output common mode fell from 16.9 to 7.2 uA (operating point of ladder, bias and core with the outputs held at 1.0 V).

Three smaller trials guided the pairs, each a DC sweep of ladder, bias and core with the network outputs held at 1.0 V, pairs the only mismatch, seeds 1 and 2 at typical, compared with 0.326 and 0.284 LSB rms for W=80 L=0.25 at It = 90 uA: W=110 L=0.18 (the same 20 um2 in deeper weak inversion) gave 0.304 and 0.268; It = 60 uA gave 0.303 and 0.264; W=50 L=0.5 (25 um2 in moderate inversion) gave 0.410 and 0.352, because the composite slope at the network output fell from 2.37 to 1.64 uA/LSB.

## Why the row is out of reach here

The pairs alone set the worst crossing. With 20 um2 pairs in weak inversion their mismatch alone gives about 0.28 to 0.30 LSB rms over the 64 crossings of one seed (budget table, doc/budget.md), and the worst of 64 correlated crossings lies near 3 sigma, about 0.85 LSB, before any other source is added. At 25 um2, the most the specification allows, the pairs give about 0.25 LSB and the worst crossing still exceeds 0.75 LSB on some seeds (attempt 2: 9 of 20), and that size breaks the track-and-hold row. The network would need to fall well under 0.1 LSB to leave the pairs alone, which its speed, accuracy and power bound (doc/budget.md) does not allow within 12 mW and the 5 ns between the sampling edge and the strobe.

The correction factor of the pairs alone is 1.17 to 1.18 on seeds 1 and 2 (the same DC sweep), because the one-third neighbour weights average the 16 crossings of S(4i) by about 1.45 and the 48 interpolated crossings, which already average two folders, by much less. The whole core reads 1.19, so the row stands at its best figure, listed in signoff/pending.
