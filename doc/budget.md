# Crossing error budget

The crossing error at the network output is split by mismatch group with `make budget`. The script copies the cells under build/budget, keeps the threshold mismatch of one group and sets the kit's `mult` to 1e12 on every other device, which removes that device's mismatch draw and changes nothing else in its model. It then runs `core_dc` through `signoff sim` on the copy, on seeds 1 to 4 at typical and slow_hot, and on seeds 1 to 20 for the pairs at typical. The groups are the folder pairs, the tails with the balance sources, the common-mode sources with the cascodes and the folding-node equalizer, the network (diodes, branches and switches), the ladder and the bias block. The table that it writes, with the command, is in [budget_table.md](budget_table.md); it was made on the schematic cells with the ladder at 3.2 kohm; the ladder is now 1.6 kohm (doc/failures.md, "Ladder taps kicked by the pairs"), which lowers its small share further, and the equalizers are wider but off during the sweep.

Sigma is the rms over the 64 crossings and the seeds of each crossing's error less its error with no mismatch, so the systematic part is left out of it and given on its own below the table.

## Network speed, accuracy and power

The network error in LSB is (gm/Id) sigma(Vth) times the ratio of its common-mode current to the folded signal, and its time constant is the capacitance of a diode node (32 diode units and 80 branch units) over the diode gm. As built, the unit is W = 0.45 um, L = 2.1 um (0.95 um2) at about 1.1 uA, where gm/Id is about 8.6 at typical and 6.9 at slow_hot. An AC run of the diode node F0P (ladder, bias and core at VIN = 1.05 V with the network outputs held at 1.0 V, schematic) gave these figures:

| Corner | Node capacitance | Diode gm | Time constant | Developed in 5 ns |
|---|---|---|---|---|
| typical | 0.62 pF | 320 uS | 1.95 ns | 0.92 |
| slow_hot | 0.64 pF | 243 uS | 2.64 ns | 0.85 |

The product of the squared error and the time constant goes as (gm/Id)/It. Halving the network sigma at the same gm/Id needs four times the gate area, which makes the time constant about 10 ns at slow_hot (a developed fraction of 0.4 in the 5 ns between the sampling edge and the strobe) unless It rises four times, about 6 mW more than the 12 mW of the specification allows. Halving gm/Id instead needs twice the overdrive, about 0.45 V, which the diode nodes under the folder cascodes do not have at 1.62 V and -20 C. The network therefore stays near the sigma in the table, and the pairs, at the 20 um2 that the track-and-hold can drive, set the worst crossing. The attempts on the crossing rows are in [attempts/crossing_error.md](attempts/crossing_error.md).

## Power

Fast-mode power at typical is given in the README's results, from `ramp_fast.power_mw` in the CI run. Raising It from 60 uA to 90 uA added about 2.9 mW to the first build's 8.0 mW. The budget runs above are at It = 90 uA. The cascode floor that the step response later needed added about 0.65 mW and the 1.6 kohm ladder 0.3 mW, and at 90 uA ramp_fast read 12.37 mW at typical (signoff sim, extracted core), so It is now 84 uA.
