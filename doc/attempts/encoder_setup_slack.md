# Attempts on encoder_setup_slack

Row: encoder_setup_slack, the worst setup slack of the encoder after routing at 100 MHz, at the slow and fast library corners with a 5 % derate, at least 0 ns (`encoder_flow.setup_slack_ns`). The comparator word arrives 7 ns after the sampling edge (the strobe at 5 ns and about 1.5 ns of regeneration and SR latch), so the logic before the register has 3 ns. The slow corner is sky130_fd_sc_hd ss_n40C_1v60, which is slower than the hot library at that supply.

| Attempt | Fine position logic | Setup slack | Run |
|---|---|---|---|
| before R7 | OR of the indices of every run end | +0.65 ns | `bash scripts/encoder_flow.sh` |
| 1 | graded run ends with a priority encoder over the ring | -2.75 ns | same |
| 2 | the one run end followed by four zeros that has no other such end 5 to 12 positions behind it, position 0 when every end has one | -1.08 ns | same |
| 3 | attempt 2 without the fallback to position 0 (a chain of four or more wrong comparators then reads position 0) | -0.72 ns | same |
| 4 | attempt 2 written in several other forms for synthesis | -1.08 to -1.75 ns | same |

Attempt 2 is built, because it meets the encoder's own bench (encoder_sim, every code with up to three wrong comparators within one position of a run end) and finding R7, and the OR encoder reads a code with run ends at 15 and 16 as 31, a false droop alarm. Hold slack is 0.43 ns and routing leaves no violation. The row stays in signoff/pending. The measured ways forward are a shallower single-end rule, and registering the word on the falling edge of the next cycle, which gives the logic 8.5 ns for a latency of about 1.6 cycles against the limit of 2, at the cost of a change to the clock generator and every bench that reads the word at a fixed latency.
