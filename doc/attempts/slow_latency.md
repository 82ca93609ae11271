# Attempts on slow_latency

Row: slow_latency, the cycles from the sampling edge to a valid word at 25 MS/s, at most 2 at every corner (`ramp_slow.latency_cycles`, the worse of the latency markers from the centre of code 56 to code 8 and back). The extracted core with its fingers joined runs in every figure below.

| Attempt | Change | slow_cold | Other corners |
|---|---|---|---|
| as built before | comparator nodes free while they equalize | 3.53 cycles (CI run of 64992ba) | 1.53 cycles |
| 1 | common-mode floor in each comparator while EQ is high, from a bias replica (VCL) | 1.53 cycles (`signoff sim signoff/orrfoldsense.toml ramp_slow --corner slow_cold`) | see the README |

Before attempt 1 the first sample after the steps from code 56 to 8, 60 to 4 and 63 to 10 read 0 with UNDER, 0 with UNDER and 4 at slow_cold, and the same steps read right at slow_hot. `benches/slow_steps.sp` (`make slow-steps`) holds each of nine inputs for three samples after such a step. With the floor every sample reads within one code of its input at the four corners, with no flag, and at ss, 1.98 V, -20 C the fast-mode convert bench reads within one code as well (`make crossed`, schematic core).
