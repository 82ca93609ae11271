# Attempts on function_corners

Row: function_corners, the largest code error for sixteen static inputs at every corner, at most 1 code (`convert.code_error_max`). Each input is held for four samples after a step of 4 to 60 codes from the previous one, so the first of the four is also the first conversion after a step. Every figure below is from `signoff sim signoff/orrfoldsense.toml convert --corner slow_cold` on the extracted core with its fingers joined.

| Attempt | Change | slow_cold | Fast-mode power at typical (ramp_fast) |
|---|---|---|---|
| first run on the extracted core | equalizers of about 1.2 kohm and 300 ohm, ladder 3.2 kohm, It = 90 uA | 3 codes (the first sample of 54 after 10 read 51) | |
| 1 | equalizers of about 150 and 100 ohm, ladder 1.6 kohm | 2 codes (the first sample of 58 after 6 read 60) | |
| 2 | as 1, with the cascode floor (sources at 5.4 It, 0.5 It sinks at the cascode outputs) | 1 code | 12.37 mW, against 12 |
| 3 | as 2, with It at 86 uA and at 84 uA | 2 codes at both (the first sample of 14 after 50 read 16) | 11.74 mW at 84 uA |

Attempt 3 at It = 84 uA is the circuit as built. Every settled sample reads within one code at every locked corner; only the first sample after a step misses, by the memory that step_memory measures (doc/attempts/step_memory.md), and at 90 uA, where that memory is a little smaller, the fast-mode power row is missed instead. The row stays in signoff/pending with its figure.
