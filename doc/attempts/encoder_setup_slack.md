# Attempts on encoder_setup_slack

Row: encoder_setup_slack, the worst setup slack of the encoder after routing at 100 MHz, at the slow and fast library corners with a 5 % derate, at least 0 ns (`encoder_flow.setup_slack_ns`). In attempts 1 to 4 the comparator word arrived 7 ns after the sampling edge (the strobe at 5 ns and about 1.5 ns of regeneration and SR latch) and the register sat on the next rising edge, so the logic before it had 3 ns. The slow corner is sky130_fd_sc_hd ss_n40C_1v60, which is slower than the hot library at that supply.

| Attempt | Fine position logic | Setup slack | Run |
|---|---|---|---|
| before R7 | OR of the indices of every run end | +0.65 ns | `bash scripts/encoder_flow.sh` |
| 1 | graded run ends with a priority encoder over the ring | -2.75 ns | same |
| 2 | the one run end followed by four zeros that has no other such end 5 to 12 positions behind it, position 0 when every end has one | -1.08 ns | same |
| 3 | attempt 2 without the fallback to position 0 (a chain of four or more wrong comparators then reads position 0) | -0.72 ns | same |
| 4 | attempt 2 written in several other forms for synthesis | -1.08 to -1.75 ns | same |
| 5, built | attempt 2, registered on ECLK, which now rises on the falling edge of CLK (the next strobe), with the comparator word 3.5 ns at most and 0.6 ns at least after that edge | +2.58 ns (hold +0.43 ns) | same |

Attempt 5 is built and meets the row. The comparator word holds from about 2.5 ns after one strobe until the boost latch fires after the next, so a register clocked by the strobe leaves the logic 6.5 ns in place of 3 ns. The latency grows from 1.125 to 1.625 cycles at typical (`signoff sim signoff/orrfoldsense.toml ramp_fast --corner typical`, extracted core), inside the limit of 2 cycles, and the word now changes half a period before the rising edge on which a receiver reads it.

The earlier attempts kept the register on the rising edge of CLK. Attempt 2 was chosen then, because it meets the encoder's own bench (encoder_sim, every code with up to three wrong comparators within one position of a run end) and finding R7, and the OR encoder reads a code with run ends at 15 and 16 as 31, a false droop alarm. Registering the word on the falling edge of the next cycle (attempt 5) needed a change to the clock generator and to every bench that reads the word at a fixed latency.
