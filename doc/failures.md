# Design failures

Each entry is a circuit or testbench that did not work as first built, with its cause and the fix.

## Encoder testbench passed unknown outputs as failures

Cause: Icarus Verilog 13 takes an `if` on `$isunknown(...)` even when the function returns 0, so every check of the first encoder testbench reported a failure.
Fix: the testbench tests the XOR reduction of the outputs against `1'bx` instead.

## Co-simulated vectors arrive most significant bit first

Cause: `d_cosim` with Icarus hands the first net of an instance's vector to the leftmost bit of the Verilog port, so a `[20:0]` port received the clock on bit 20 and the encoder never left reset.
Fix: the wrapper `encoder_cosim` declares both vectors ascending (`[0:20]`, `[0:7]`), so the instance line and the bit numbers read in the same order.

## Boost pair on the comparator nodes was too weak

Cause: a cross-coupled boost pair placed on the input nodes only had the 3 uA surplus of the ICC sources to work with, so regeneration took about 2 ns.
Fix: the boost stage is a clocked dynamic latch whose input pair senses the nodes, which also keeps the nodes from swinging rail to rail.

## Equalizer nearly off with the nodes near 1 V

Cause: a standard-threshold equalizer switch had little overdrive at the comparator's 1 V node level, so a decision carried into the next cycle.
Fix: an lvt transmission gate, split into two halves of opposite orientation.

## Systematic comparator offset from the equalizer

Cause: with every equalizer switch facing the same way, its charge injection gave about -0.1 uA of offset.
Fix: the two halves of the equalizer face opposite ways.

## Latch load depended on the stored state

Cause: the boost latch outputs drove the SR gates directly, whose input load changed with the stored state, giving more than 5 mV of hysteresis and wrong decisions at typical.
Fix: each latch output drives one inverter of its own.

## Equalizer closed while the latch was deciding

Cause: EQ returned 0.5 ns after BOOST and erased the input difference at fast_cold before the latch had resolved.
Fix: EQ returns about 1.1 ns after BOOST, and the track-and-hold waits for BOOST before it tracks.

## Boost latch dead in slow mode

Cause: in slow mode the comparator nodes sit at 0.65 V, which left a standard-threshold latch input pair nearly off.
Fix: the input pair is nfet_01v8_lvt.

## Coarse pair common mode too low

Cause: the pfet sources that fold the coarse pair currents ran at a smaller drain voltage than their diode, so the output common mode was 11 uA instead of 15 uA.
Fix: L = 2 um sources with a 4.3 to 1 ratio.

## Track-and-hold switch too small at slow_cold

Cause: a 20 um nfet with a 60 um pfet reached 369 ohm near 0.85 V at ss, 1.62 V and -20 C, where the nfet is off and the pfet carries the body effect of a 0.8 V source.
Fix: the switch was sized against a Ron sweep at the slow corners, and then widened again for the real load (next entry).

## Real load on the hold node twice the budget

Cause: the folder and coarse-pair gates load the hold node with about 2.5 pF at 100 MHz, not the 1.3 pF of the plan, so the time constant at slow_cold was 0.52 ns with a 60/200 um switch.
Fix: a 120 um nfet_01v8_lvt with a 260 um pfet_01v8_lvt, which gives 0.45 ns at slow_cold.

## Half-size dummies left a large hold step

Cause: more than half of the pfet channel charge reaches the hold side, and TRK and TRKB cross up to 45 ps apart depending on the input, so half-size dummies left +2 mV to +17 mV of step, growing with input.
Fix: the dummies were trimmed against the real clock generator edges into the real load (0.43 and 0.58 of the switch widths); the step is now within 3.5 mV at every corner and smooth in input.

## Track-and-hold bench started in hold

Cause: with CLK starting high the hold node began near 0.1 V, and the core's inner nodes took more than 10 ns to recover, which corrupted the first step.
Fix: CLK is held low from the operating point, so the switch tracks from the start.

## Core DC sweep ran 70 to 160 Newton iterations a point

Cause: each sweep point of `core_dc` started the comparator SR latches, which hold their state with both inputs low, half way between their states, and the solver fell back to gmin stepping; the bias loops added more iterations.
Fix: `core_dc` sets a nodeset on every SR latch; the iteration limits and gmin stay raised for the bias loops.

## Core settled too slowly for the second cycle

Cause: with 30 uA tails the folding nodes and the network diodes did not settle within the 8.8 ns that the comparators allow, and the codes of the first fast-mode convert run were up to 10 codes off at typical.
Fix: 60 uA tails, cascodes at 1 uA/um, and network diodes at 32 units with an output common mode of about 15 uA.

## Tail gate kicked on every input step

Cause: the folder tails couple each input step into NBT through their drain overlap, and a W=20 L=4 diode let the kick decay over several cycles.
Fix: the NBT diode runs at four times that current density, and NBT carries about 64 pF of lvt nfet decoupling, which halves the kick; PCAS carries 5 pF to hold the cascode gates while the folding nodes swing.

## Common-mode sources with no headroom for clamps

Cause: clamp devices across the common-mode sources took the drain voltage that the cascodes needed, and the folding nodes left saturation at slow_hot.
Fix: the clamps were removed; the common-mode sources give 4.9 It and leave 0.4 It a side, which keeps every folding node in saturation.

## First ICC replica 8 % to 14 % low

Cause: the comparator input sources were set from a tail copy alone, which missed the part of the core output common mode that comes from the source and cascode drain voltages, so the sources were short of the sink current at slow_hot.
Fix: a 20/49 replica of a whole folder side with a network diode gives the output common mode, and 4.5 uA from NBT is added; the margin is at least 2 uA at every locked corner.

## A 0.3 It margin failed at slow_hot

Cause: with It = 60 uA and 0.3 It left a side, the folding node at slow_hot left the cascode without enough current to follow a full fold in 8.8 ns.
Fix: the common-mode sources give 4.9 It, leaving 0.4 It.

## Supply current bench read the slow mode before the bias had settled

Cause: `mode_current` switched SPEED inside one transient. The common-mode source gates (tens of picofarads of 1100 um2 pfets) and NBT with its decoupling follow a SPEED change slowly, so the slow-mode average still held fast-mode current and the ratio read 0.445; a one-transient run at typical (schematic) still read 0.339 over 1.28 us to 1.6 us after the change, a time constant of about 0.5 us. A second analysis with `alterparam` and `reset`, or `alter` and a second `tran`, voids the run, because the co-simulated encoder cannot be restarted ("mismatched XSPICE/co-simulator input counts").
Fix: `cells/adc.spice` splits the converter into `adc_analog` and the encoder, and `mode_current` drives `adc_analog` alone, each mode from its own operating point with `alterparam` and `reset` between them. By extrapolation from that time constant, not by a run, the mode change takes about 3 us to settle within 1 %, which the datasheet must state once a run measures it.

## Latency marker missed with a late word

Cause: `codes_post` returned the four-cycle window as the latency when the marker code was never read, and then read every ramp sample four cycles late, past the end of the record, so the post failed and no ramp figure was given.
Fix: the ramp is read one register stage late when no marker is seen, the record runs five cycles past the last sample, and the marker code is accepted within one code.

## Network unit on a model bin edge

Cause: a unit of W=0.42 L=2 per finger lies on the edges of the kit's nfet_01v8 bins in both width and length, and ngspice stopped with "could not find a valid modelname" for some of the branch devices.
Fix: the unit is W=0.45 L=2.1, inside one bin.

## Network branches in different model bins

Cause: the kit bins a multi-finger device by its total width, so branches of 1 to 12 fingers of the same unit fell in up to eight bins, and the bin of 5 um to 7 um by 2 um to 4 um has a negative PCLM, which the sign-off start-up file (`ng_nomodcheck`) lets through without a message. The mirror ratios then differed from the finger ratios by the bins' differences.
Fix: every network branch and its bias replica is m copies of the one unit device (with `mult` equal to m, so the threshold sigma is that of the whole gate area), and every copy falls in the same bin.

## Fold-dependent error from the balance source

Cause: a tail's current rises with its drain voltage by about 3 uA/V. A pair above the input has its tail drain at its own reference, the pairs below all follow the input, and a single balance source on a fixed tap (R4) matched neither, so the crossings of the third and fourth folds sat up to 0.2 LSB off with no mismatch (schematic, typical).
Fix: the balance current is split into two half sources, one on the higher of VIN and R3 and one on R7, which cancels the rise fold by fold to first order; the worst crossing with no mismatch fell from 0.20 to 0.10 LSB at typical.

## Tails in triode at the bottom of the span

Cause: at W/L 15 the tails needed about 0.19 V, and at slow_hot the pair source nodes sit near 0.2 V for inputs near 0.8 V, so the tails of the pairs above the input lost current and the first fold read up to 0.26 LSB late with no mismatch; the code-2 centre converted as code 1 at slow_hot.
Fix: tails at W/L 30 (W=168 L=5.6) from an NBT diode at half the current density, which brought the worst crossing at slow_hot to 0.14 LSB.

## Common-mode sources out of gate drive when cold

Cause: pfet_01v8 needs well over 1 V of Vsg at the 4.9 It of a common-mode source, and at L = 4.5 um the sources ran out of gate drive at 1.62 V and -20 C: at sf the network outputs carried no current, and at ss the output common mode fell to 7.2 uA. The crossed-corner run of core_dc found it.
Fix: the sources stay at L = 3 um.

## Extracted core too slow for the converter benches

Cause: Magic extracts every finger of a multi-finger device as a device of its own, so the extracted core held several thousand devices, and core_dc on it ran out of its time limit while the converter transients ran about six times slower than on the schematic.
Fix: layout/merge_fingers.py joins the fingers of each device again (the total width with its finger count; the network units as m copies of the one unit) and drops dummies whose drain, source and gate are one net, keeping every extracted capacitance; `make build` makes build/layout/core_merged.spice, which every converter bench runs.

## Equalizers too weak for the fold current

Cause: the diode-pair equalizer (lvt W=2, about 1.2 kohm with its source near 0.85 V at slow_cold) and the folding-node equalizer (about 300 ohm) carried the full fold current while tracking and left up to 56 mV across a diode pair at the sampling edge. That residue followed the currents of the previous input, and on the extracted core, with about 0.3 pF of wiring on each diode node, the first sample after a full-scale step read up to 3 codes toward the previous input at slow_cold (convert), the latency marker was read only 2.1 cycles after its edge, and step_memory read 3.24 LSB.
Fix: equalizers of about 150 ohm (lvt W=16) and 100 ohm (pfet W=30), with drivers two and four times as wide; step_memory at slow_cold fell to 2.53 LSB, and with the ladder below to 1.32.

## Ladder taps kicked by the pairs

Cause: the source nodes of the pairs below the held input follow it, and a full-scale step pushes the channel charge of the pairs on each tap into the ladder: the taps moved by up to 40 mV at slow_cold and the 3.2 kohm ladder gave it back with about 2 ns, so they were still up to 2.5 mV off at the strobe of the first sample.
Fix: the ladder at 1.6 kohm (52 units a segment), for 0.3 mW more in the references.

## Held voltage rose during hold after a large upward step

Cause: on a full-scale upward step the pair source nodes rise with the held input and draw their charge out of the folding nodes through the pairs, about 0.2 pC a side, which pulled the folding nodes about 240 mV down and cut the cascodes off. Only the 0.4 It surplus of the common-mode sources recharged them, so they were still rising through the hold phase and lifted the held voltage through the overlap of the 32 pair devices on it: at slow_cold the first sample after the step from code 6 to 58 read 60 (convert, extracted core), and step_memory read a held error of 1.65 LSB.
Fix: the common-mode sources give 5.4 It and a floor sink of 0.5 It (a half tail on NBT) at each cascode output takes the extra back, so the surplus that recharges the folding nodes is 0.9 It while the network diodes keep 0.4 It; the held error fell below 0.4 LSB and convert at slow_cold read within one code. It costs about 0.65 mW, and It went from 90 to 84 uA so that fast-mode power stays inside 12 mW at typical; there the first sample after one step reads 2 codes off again (doc/attempts/function_corners.md).

## Comparators undecided after a downward step at ss, 1.98 V, -20 C

Cause: found by the crossed-corner run of convert (schematic core, doc/crossed_corners.md). After a full-scale downward step the pair source nodes fall at It over their capacitance, the folding nodes pass the sources' surplus through the cascodes, and the network diodes' common mode is still high at the strobe; the network outputs then sink more than the comparators' ICC sources give, the comparator inputs sit near 0.45 V in place of 0.68 V, the boost latch does not decide, and the first sample keeps the previous state (codes 6, 10 and 14 read 0, 0 and 19).
Fix: the common-mode floor of the next note; convert at that corner reads within one code.

## Comparators undecided after a downward step at 25 MS/s

Cause: the same mechanism at a locked corner. At slow_cold in slow mode (quarter currents, 40 ns clock) the steps from code 56 to 8, 60 to 4 and 63 to 10 read 0 with UNDER on the first sample and the right code only on the second or third, and the latency marker of ramp_slow read 3.53 cycles. A transient with the comparator nodes saved showed their common mode at 0.25 V to 0.45 V for several samples after each of these steps, against 0.73 V when the same input is held. Nothing set that level while the nodes equalized, so only the ICC surplus of about 1.7 uA recharged them, about 60 ns for 0.5 V on their capacitance.
Fix: while EQ is high, an lvt follower in each comparator holds both nodes no lower than a level that the bias sets from a replica (VCL: the surplus current through a follower replica over eight bistable devices in parallel). The nodes then start each integration above about 0.55 V in slow mode at slow_cold, every first sample of those steps reads within one code at the four corners (`make slow-steps`), and the marker reads 1.53 cycles at slow_cold (row slow_latency). A first form with nfet_01v8 followers put VCL at 1.53 V at slow_cold in fast mode, 0.09 V under VDD, where the pfet that feeds the replica leaves saturation; lvt followers bring it to 1.43 V.

## Codes held over from the previous input beyond the span

Cause: found by range_test (extracted core, typical). Below about 0.74 V and above about 1.35 V the network outputs sink more than the comparators' ICC sources give, the comparator inputs fall to about 0.15 V to 0.2 V at the strobe, the boost latches do not decide, and the SR latches keep the previous fine code. After 1.40 V, inputs of 0.70 V and 0.50 V both read 14 for eight samples; 0.50 V reads 0 with UNDER only when the previous input leaves the fine code there. Inside the span the comparators decide normally.
Fix: none yet. The datasheet states the flagged range, and the range comparators at T(-4) and T(68) that force the clamp are the first extension; range_flags stays listed in signoff/pending. With the comparators' common-mode floor, 0.50 V after 1.40 V reads 15 for four samples and 0 with UNDER from the seventh (a single run at typical, extracted core).

## Wrong codes for 1.25 us after a change to fast mode

Cause: found by speed_change (extracted core, typical). After SPEED rises, the code at the centre of code 37 reads 51 for about 120 samples, 1.25 us, while the supply current is still settling; the likely cause is the comparator ICC bias (PICC), which in a run with the clock stopped was 30 mV off its final value 1.5 us after the change while NBT was within 2.2 mV. PICC was not saved in the clocked run, so this is not confirmed.
Fix: none yet. The datasheet states that codes are invalid for 1.3 us after a change to fast mode.

## Comparator offsets from the core's output wiring

Cause: the model's first comparator run fed every comparator through the same 40 fF, and its ramp differed from the transistor ramp on 16 to 20 of 128 samples at typical, always by one code, at transitions scattered over the outputs. The extracted core puts 80 fF to 190 fF of wiring on each output net, with up to 10 fF between the two nets of one output (S5 and S11), and the comparators integrate the 20 uA common-mode current onto those nodes, so unequal wiring is an offset of its own.
Fix: the model's comparator run loads each comparator input with its own output net's extracted capacitance (read from the netlist under test). The imbalance itself stays in the layout; balancing the output routes is the layout fix.

## Encoder missed setup at the slow corner

Cause: the first place and route of the encoder missed setup by 0.89 ns at ss, 1.60 V, -40 C: ABC mapped against the typical library chose slow OR cells (one or4_4 took 1.5 ns), the adder map put a full adder on the coarse count (1.4 ns), and the flow buffered the ports with clock delay buffers of about 0.5 ns that its repair cannot swap.
Fix: synthesis against the slow library with the cell families slower than 0.5 ns there left out, no adder map, buf_2 port buffers and ABC's area script (flow/encoder/config.mk): +0.65 ns with the OR encoder.

## Fine position read far off with two run ends

Cause: the encoder ORed the indices of every run end, so a code with ends at 15 and 16 read 31 (finding R7). A lowest-index priority in place of the OR read the mirror of a double bubble 16 positions away, because the unrolled ring holds the fine code and its complement.
Fix: the encoder keeps the one run end followed by four zeros that has no other such end 5 to 12 positions behind it; every code with up to three wrong comparators reads within one position of a run end (encoder_sim). The rule costs about 1.7 ns of logic, and setup slack fell to -1.08 ns at the slow corner with the register on the rising edge (see the next note).

## Encoder logic longer than its 3 ns window

Cause: with the register on the rising edge of CLK, the comparator word (about 2 ns after the strobe on the falling edge) left the encoder 3 ns, and the single-run-end rule needs about 4 ns at ss, 1.60 V, -40 C: setup slack -1.08 ns after routing.
Fix: ECLK rises on the falling edge of CLK, so the word of one strobe is registered at the next, where it still holds until the boost latch fires; the logic has 6.5 ns with the word timed 3.5 ns after the edge, setup slack is +2.58 ns, and the latency is 1.625 cycles at typical against the limit of 2. The benches that read the word at a fixed latency (convert, range_test, speed_change and the model's stimulus bench) read it half a cycle later.

## Interpolated crossings pulled toward the folder crossings

Cause: the folded signal bends toward its fold peaks over the 4 LSB between two folder crossings, so the exact 9:3 split of the network put the crossings of outputs 4i+1 about 0.04 LSB below and those of outputs 4i+3 about 0.04 LSB above their places, at every corner (core_dc with no mismatch). The pattern did not change with the inversion level of the pairs.
Fix: each of those outputs takes a quarter unit more from its far folder, four units in series on one gate so that the trim stays in the unit's model bin; the pattern falls below 0.01 LSB and core_nominal reads 0.066 LSB at typical on the extracted core (doc/attempts/core_nominal.md).

## Open gate tracks from a network trunk off the grid

Cause: the longer array rows that the trims need put the start of the network's trunk channel half a grid step off, one trunk's centre fell off the 5 nm grid, and Magic wrote no via3 cut under it ("no room for contacts"), so the gate tracks of B0N in both 0N rows were left open and LVS counted 313 devices against 305.
Fix: the trunks start on the grid.

## Planted layout fault no longer applied

Cause: a new table line between two lines that the patch of the network_weight fault uses as context made `git apply` refuse the patch.
Fix: the table of trims follows those lines; the fault applies and is caught again (`signoff run signoff/core.toml`).

## Comparator nodes near the supply at slow_hot

Cause: the comparators' bistable pair (W=0.5 L=3) needed about 1.24 V of gate voltage for its 6.75 uA at ss and 100 C, so the comparator nodes sat at 1.41 V on a 1.62 V supply and the ICC sources ran in triode. Block runs of the comparators with mismatch on one device group at a time gave about 0.7 uA rms of offset at slow_hot, 0.63 uA of it from the boost latch's regeneration pair, which weighed more than 1 LSB there.
Fix: the bistable pair is W=1 L=3, which puts the nodes near 0.95 V, and the comparators integrate from about 2 ns after the sampling edge (attempts 2 and 3 in doc/attempts/model_sndr.md); the offsets fell to about 0.25 uA rms.

## Comparator memory after a shorter equalization

Cause: with the equalizer opening about 2 ns after the sampling edge it closes for 5 ns in place of 7.8 ns, and the W=0.5 switches (about 4 kohm on 0.35 pF) left part of the last decision on the nodes, so the fine comparator staircase, which starts close to the offset, read offsets up to 0.3 uA away from the coarse one and the model's block run stopped.
Fix: equalizer switches of W=1.5, about 300 ohm.

## step_memory without a value at fast_cold

Cause: found by the CI run of 64992ba. Once the comparators integrate from about 2 ns after the sampling edge, their nodes have moved apart by the strobe, and step_memory reads the network current into a comparator that is already regenerating. The local slopes it reads fall from 0.56 to 2.2 uA/LSB to 0.19 to 0.46 uA/LSB, and at fast_cold `step_memory_post` refused a slope of 0.063 uA/LSB, so that corner gave no value.
Fix: none yet. The bench must read the core's outputs over the comparators' window, or hold them at the comparators' level as the model's clocked sweep does. The row stays in signoff/pending.

## Model sweep record refused the equalizer node

Cause: the first clocked sweep that saved the comparator equalizer node named it `eq`, which ngspice parses as an operator in `v(eq)`, so the write failed and the run left no record. After a rename the node was also missing from the `linearize` list, so the vector did not reach the record.
Fix: the sweep deck names the node `cmp_eq` and lists it in both `linearize` and `wrdata`.

