# Attempts on step_memory

Row: step_memory, the first conversion after a full-scale step against a settled conversion of the same input, at most 0.25 LSB at every corner (the project's own row in signoff/orrfoldsense.toml). The bench is `benches/step_memory.sp`: the track-and-hold, ladder, bias, clock generator, comparators and the extracted core, eight steps from either end of the span onto inputs in four folds, with the network output differential at the strobe read through the local slope (`benches/step_memory_post.py`).

Unless a line says otherwise, each figure below is from `signoff sim signoff/orrfoldsense.toml step_memory --corner slow_cold` on the extracted core with its fingers joined (`make build`), or from a copy of that run's deck and netlist changed as the line says and run by ngspice with the same start-up file.

| Attempt | Change | slow_cold | slow_hot |
|---|---|---|---|
| first build of the row | folding-node equalizer about 300 ohm, diode-pair equalizer W=2 lvt, ladder 3.2 kohm | 3.24 LSB | 3.48 LSB |
| 1 | equalizers about 100 ohm (folding nodes, pfet W=30) and 150 ohm (diode pairs, lvt W=16), their drivers two and four times as wide | 2.53 LSB | |
| 2 | as 1, with the ladder at 1.6 kohm (52 units a segment) | 1.32 LSB | 1.40 LSB |
| 3 | as 2, with a cascode floor: common-mode sources at 5.4 It and a 0.5 It sink at each cascode output, so that the folding nodes that an upward step drains recharge with 0.9 It | 1.37 LSB | 1.50 LSB |
| 3, as built | as 3, with It at 84 uA so that fast-mode power stays inside 12 mW | 1.40 LSB | 1.51 LSB |

Attempts 1 to 3 are the circuit as built. Attempt 3 removed the rise of the held voltage during hold (held error at most 0.39 LSB against 1.65) and with it the two-code error of convert at slow_cold, but not the memory of the network output. A fourth trial, the diode-pair common mode clamped to its settled level (0.787 V) by ideal switches while tracking on top of attempt 2, read 1.40 LSB at slow_cold and was not built.

## Where the memory sits

Each line is attempt 2 with one part made ideal in the copy of the deck, at slow_cold:

| Ideal part | memory_lsb |
|---|---|
| none (attempt 2) | 1.50 |
| ladder taps held by voltage sources | 1.44 |
| taps ideal, and the track-and-hold an ideal switch of 20 ohm on 0.35 pF driving the core through an ideal buffer | 1.47 |
| as above, and the comparator inputs held at 1.2 V | 1.09 |
| as above, and both equalizers ideal switches of 5 ohm | 0.68 |
| as above, and the diode-pair common mode clamped to 0.787 V while tracking | 0.74 |
| only the folding nodes, clamped to 1.21 V by ideal switches while tracking (real track-and-hold, ladder and comparators) | 1.53 (held error 0.33) |

So the track-and-hold and the ladder, once at 1.6 kohm, add little; the equalizers and the comparator input nodes add about 0.4 LSB each; and about 0.7 LSB stays in the folders and the network with every differential node reset to zero at the sampling edge. That part is the hold-phase development itself: the folding nodes and the diode pairs are released 4 ns before the strobe and develop with about 3 ns at slow_cold on the extracted core (0.62 pF of gates and about 0.3 pF of wiring on a diode node at 0.4 It), while the pair source nodes, the folding-node common mode and the cascodes that a full-scale step moved are still returning. A first sample after a step therefore develops a few per cent differently from a settled one, and at about 1 uA/LSB of output slope that is most of an LSB.

## Why the row is out of reach here

The remaining memory falls with the development time constant, the diode-node capacitance over the diode gm at 0.4 It. Twice the diode current (common-mode sources at 5.3 It) halves it for about 0.5 mW, but the network's share of the crossing error goes as the diode's common-mode current over the folded current (doc/budget.md), so it would double from about 0.15 LSB sigma and push crossing_error, already unmet, further out; half the network gate area costs the same in mismatch. A longer hold phase would trade against the track-and-hold, whose 4 ns of tracking the 0.45 ns settling time constant at slow_cold needs for a full-scale step. The row stays in signoff/pending with its best figure.

## After the comparator change

The comparators now integrate from about 2 ns after the sampling edge (doc/attempts/model_sndr.md), so at the strobe their nodes have already moved apart by the integrated signal and the bench reads the network current into a comparator that is regenerating. The CI run of 64992ba reads 0.35 LSB at typical, 0.70 LSB at slow_cold and 1.01 LSB at slow_hot, with local slopes of 0.19 to 0.46 uA/LSB in place of 0.56 to 2.2, and at fast_cold `step_memory_post` refused a slope of 0.063 uA/LSB, so that corner gave no value. These figures are not comparable with the table above. The bench needs the core's outputs read over the comparators' window, or held at the comparators' level as the model's clocked sweep holds them, before the row can be judged again.

