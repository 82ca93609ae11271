# Attempts on model_matches

Row: model_matches, the number of the 128 ramp samples of ramp_fast at typical on which the model's code equals the transistors' code, at least 124 (`model_agree.matching_codes`); model_difference (at most one code) is met on every attempt. The transistor ramp is the ramp_fast deck with the extracted core and reads the same codes as ramp_fast itself. The ramp moves 0.51 LSB a sample, so each transition of the model must lie within about 0.03 LSB of the transistors'.

| Attempt | Model's block runs | Matching samples | Run |
|---|---|---|---|
| 1 | crossings from the DC core sweep with the references through 1 ohm, comparator offsets from one staircase of 0.1 uA steps with 40 fF on each input, hold step and memory from static levels | 108 | `signoff sim` of model_agree at typical |
| 2 | the references through 10 ohm as in the converter fixture (the ladder draws 0.63 mA, so its ends move 6 mV) | 109 | the transistor codes of attempt 1 against the model rebuilt from new block runs |
| 2b | crossings, slopes and hold step from a clocked sweep of the track-and-hold and core at the strobe, 1.5 LSB an edge, in place of the DC sweep | 112 | same |
| 3 | each comparator input loaded with its core output net's extracted wiring (80 fF to 190 fF, up to 10 fF apart between P and N), offsets in two staircases down to 0.028 uA | 118 | same |
| 3b | comparator staircases at each output's common-mode current at its own crossings (about 18 uA against 21 uA averaged over the span) | 119 | same |
| 4 | real comparators as the loads of the clocked sweep, so that their kickback reaches the network | 119 | same, with the sweep run again |

The model without comparator offsets places every transition within 0.02 LSB of the crossings that a clocked ramp of the track-and-hold and core finds at the strobe (a separate 146-cycle run at typical), so the sweep, the hold step and the tracking are carried as the core behaves. The remaining differences sit on a few outputs: both transitions of S10 lie 0.09 and 0.17 LSB later in the transistor ramp than in the model, and two of S2 and one of S6 0.05 to 0.11 LSB earlier. For S10 both its rising and its falling transition move the same way, so no comparator offset explains them; a staircase downward shows no comparator hysteresis above 0.028 uA, and the kickback of attempt 4 changed nothing. The cause is not found, and the row stays in signoff/pending with the figure of the CI run.

## After the comparator change

With the comparators integrating from about 2 ns after the sampling edge and their bistable pair at W=1 (doc/attempts/model_sndr.md, attempt 3), and the model reading each output's current averaged over that window, the CI run of 64992ba reads 108 of 128 samples equal, never more than one code apart. 14 of the 20 differences read one code higher on the transistors, so their transitions lie earlier than the model's. The comparator block run drives each comparator with a constant common-mode current, while in the converter the network outputs' common mode still moves during the early part of the window, and the unequal wiring of the P and N nets (up to 10 fF) turns that movement into a differential current. That is the likely cause; it was not confirmed by a run.

