Design review
=============

The architecture was reviewed before any circuit was drawn, by reading the requirements and the plan and
working concrete cases through it by hand and in Python, with no circuit simulation. Each finding below
changed the plan. The table gives the failing case, its severity, the fix as built in this project, and the
testbench figure or test that covers it. A figure that is still unmet stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - With six pairs a folder, the ring reads folder 0 at 64 LSB and folder 3 at -4 LSB with no pair beyond,
       so crossings 61 to 63 sit 0.56 to 1.34 LSB off at typical and codes go missing at slow_hot.
     - high
     - Eight pairs a folder (m = -2 to 5) on a 32-segment ladder from -32 to 96 LSB
       (VREFB 0.55 V, VREFT 1.55 V), in ``cells/folder.spice``, ``cells/core.spice`` and ``cells/ladder.spice``.
     - ``ramp_fast.missing_codes`` (0 at every corner) and ``convert.code_error_max`` (at most 1 at every
       corner) in the CI run; a nominal ``core_dc`` at each corner was run only on an earlier version of
       the cells and is not repeated for these.
   * - 2
     - Errors referred through one pair's gm understate them by about 2.4, because neighbouring pairs
       125 mV apart still steer and flatten the composite slope.
     - high
     - Pairs biased in weak inversion; every error is measured at the network output, where the composite
       slope is what the comparators see.
     - ``core_dc`` prints ``slope_min_ua_per_lsb``; ``crossing_error`` on seeds 1 to 20.
   * - 3
     - At 100 C with a fixed bias current gm/Id falls to about 16, the folder slope to about 67 uA/V, and
       code 61 goes missing at slow_hot.
     - high
     - Pairs sized for the 100 C slope; slow_hot is a corner of every converter testbench.
     - ``ramp_fast``, ``ramp_slow``, ``convert`` at slow_hot; ``model_sndr`` at slow_hot (24.4 to 29.2 dB
       over seeds 1, 3, 4 and 5 against 32, pending, doc/attempts/model_sndr.md).
   * - 4
     - The averaging gain of 1.33 to 1.45 holds only on the 16 crossings of S(4i); on the 48 interpolated
       crossings it is about 1.2, and the worst of 20 x 64 crossings is 3.3 to 3.9 sigma.
     - high
     - Budget rebuilt around the pairs; tails, common-mode sources and network mirrors sized to vanish beside
       them.
     - ``crossing_error`` and ``correction_factor`` on seeds 1 to 20.
   * - 5
     - A second mirror stage costs either 1.65 ns of node time constant or 3.3 times the current, and
       doubles the mirror error.
     - high
     - One nfet mirror stage with the averaging and interpolation weights merged in twelfths
       (``cells/network.spice``); the network output common mode is about 15.7 uA a side at It = 60 uA, about
       0.26 It (``core_dc.output_cm_on_ua``, mean of seeds 1 to 20).
     - ``crossing_error`` on seeds 1 to 20; ``convert.code_error_max`` and ``ramp_fast`` at 100 MS/s.
   * - 6
     - Opening the neighbour branches for the correction factor drops the output current from 50 to 30 uA a
       side and changes the network mismatch, so the factor read about 1.04.
     - high
     - AVG_EN low pulls the neighbour-branch gates to VSS, and the bias lowers the fine comparators' ICC
       by the common mode that those branches carried (12 of 20 units), so the comparator margin is the
       same in both states and only the neighbour signal and mismatch go (see row S3).
     - ``correction_factor``; ``core_dc`` prints ``output_cm_on_ua`` and ``output_cm_off_ua``
       (15.65 and 9.37 uA, means of seeds 1 to 20 at typical, schematic).
   * - 7
     - A gate of nfet_01v8 and pfet_01v8 is at or below threshold from 0.8 V to 1.1 V at 1.62 V and
       slow_cold, so 150 ohm is out of reach.
     - high
     - Transmission gate of nfet_01v8_lvt and pfet_01v8_lvt (``cells/th.spice``).
     - ``th_settle.tau_ns`` with steps ending at 0.8 V, 1.05 V and 1.3 V at every corner.
   * - 8
     - A 100 ohm res_high_po segment is mostly contact head, so the middle tap has about 1.24 mV of sigma.
     - medium
     - Segments of long parallel units (``cells/ladder.spice``).
     - ``core_dc`` on seeds 1 to 20 includes the ladder mismatch.
   * - 9
     - With 1 pF of hold capacitor and about 1.3 pF of gates from 50 ohm the time constant is about 0.45 ns
       before the eight pairs add more.
     - medium
     - 0.5 pF cap_mim_m3_1 hold capacitor; the real gate load is about 2.5 pF, so the switch is a 120 um
       nfet_01v8_lvt with a 260 um pfet_01v8_lvt (13.5 to 25.1 ohm at typical).
     - ``th_settle.tau_ns``: 0.310 ns at typical and 0.450 ns at slow_cold in the CI run.
   * - 10
     - A model built from DC crossings alone misses the hold step; 1 mV of step gives about 16 differing
       ramp samples against the 4 allowed.
     - medium
     - The model carries the hold step against input, and takes its crossings at the strobe, from a
       clocked sweep of the track-and-hold and core (``benches/model/sweep.sp``); the hold step reads
       up to 5.5 mV near 0.87 V at typical.
     - ``model_agree`` (108 of 128 samples against 124 in the CI run of 64992ba, 119 before the
       comparator change; doc/attempts/model_matches.md, pending).
   * - 11
     - Inputs more than 8 LSB outside the span alias to in-range codes with no flag; a rail at 0.72 V
       reads 21.
     - medium
     - The datasheet states the flagged range measured at typical, about 0.745 V to 1.35 V; range
       comparators at T(-4) and T(68) are the first extension. Beyond the span the comparators can
       also keep the previous fine code (doc/failures.md).
     - ``range_test`` at typical (0.70 V reads 19 and 1.40 V reads 47, a listed miss, range_flags
       in ``signoff/pending``).
   * - 12
     - A ramp that moves 0.51 LSB a sample cannot show latency, because a one-cycle slip looks like a
       0.5 LSB offset.
     - medium
     - ``ramp_fast`` steps between the centres of codes 56 and 8, both ways, before the ramp as latency
       markers (see row S1).
     - ``ramp_fast.latency_cycles``; ``tests/test_codes_post.py`` checks that one more register stage reads
       as one more cycle and that the worse of the two steps is taken in either order.
   * - 13
     - The CPU time was estimated at optimistic rates; with about 1,200 devices a fast ramp takes 8 to 16
       minutes and a slow ramp 10 to 24 minutes a corner.
     - medium
     - The encoder runs in ``d_cosim``, not as transistors; the CPU time of each testbench is recorded.
       With about 1,100 devices a fast ramp takes 21 to 25 minutes a corner and a slow ramp 27 to 31, more
       than estimated; the transient runs with ``xtrtol=7``, because ngspice otherwise forces ``trtol=1``
       with XSPICE devices and the run time doubles. The sign-off run took 66 minutes on 8 cores then; with the
       model benches and the four faults the whole ``.ci/run`` took 104 minutes (see R6).
     - The CI run and the bench times in ``README.md``.

Second review
-------------

A second reading of the plan and the specification gave four more cases. Each was checked against the
circuits and benches as built.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - S1
     - A latency step from 1.305 V to 0.795 V is 65.3 LSB, two whole fold cycles and 1.3 LSB, so the fine
       position hardly moves; a fine path that has not settled still gives the expected code from the
       coarse comparators, and the latency row passes.
     - high
     - The markers step 1.5 fold cycles, between the centres of codes 56 and 8, down and then up, so all
       sixteen fine comparators change; latency counts until the word is within one code of the marker
       and is the worse of the two steps.
     - ``ramp_fast.latency_cycles``; ``test_coarse_only_marker_not_seen``,
       ``test_worst_marker_is_the_first`` and ``test_worst_marker_is_the_second`` in
       ``tests/test_codes_post.py``.
   * - S2
     - The crossing-error budget counts one device of each pair; with both devices, about 20 um2 a device
       gives 0.23 LSB of sigma and a worst crossing near 0.87 LSB against 0.75.
     - high
     - Not fixed yet: the pairs are still first-cut. The case held: seeds 1 to 20 at typical give
       0.74 to 1.56 LSB on the schematic.
     - ``crossing_error`` (pending).
   * - S3
     - With AVG_EN low the neighbour branches kept conducting at a replica bias, so their mismatch stayed
       while the signal slope fell, and poorer neighbour mirrors raised the correction factor.
     - high
     - AVG_EN low turns the neighbour branches off, and a switched 8-unit part of the ICC replica takes
       their common mode out of the fine comparators' ICC; the coarse comparators have an ICC gate of
       their own, because the coarse pair common mode does not change.
     - ``correction_factor`` (pending: 1.146, mean of seeds 1 to 20 at typical, schematic).
   * - S4
     - Fine outputs sink current from the comparators while a coarse pair without a mirror sources it, so
       one comparator cell with one ICC polarity cannot serve both.
     - high
     - Already handled as built: the coarse pair ends in an nfet mirror like the network, every comparator
       input is sunk by the stage before it, and ICC is a pfet source.
     - ``convert.code_error_max`` and ``ramp_fast`` (the coarse bits decide the fold of every code).

Review of the first build
-------------------------

The first build was reviewed by reading its netlists and figures and by running its own benches with a
few probes (mismatch confined to one group of devices, a full-scale step at slow_hot, two transient
step limits). The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - Network mismatch alone gave 0.37 LSB sigma (0.36 um2 units in moderate inversion), so the worst
       crossing was 0.74 to 1.56 LSB over seeds 1 to 20 and the correction factor 1.146.
     - high
     - Units of W=0.45 L=2.1 at gm/Id about 9, each branch m copies of the one device, It raised to 90 uA,
       diode pairs and folding nodes equalized while the track-and-hold tracks.
     - ``crossing_error`` and ``correction_factor`` (pending at 1.02 LSB worst and 1.192); ``make budget``
       (``doc/budget.md``).
   * - R2
     - Pairs alone give about 0.25 LSB sigma, so the worst of 20 x 64 crossings is near 0.8 LSB.
     - high
     - Pairs at 20 um2; 25 um2 was tried and loads the hold node past its settling row
       (``doc/attempts/crossing_error.md``).
     - The pairs-only sweep over seeds 1 to 20 in ``doc/budget_table.md``.
   * - R3
     - With no mismatch the third and fourth folds sat -0.19 and +0.15 LSB off at typical.
     - medium
     - The cause was the tails' current against their drain voltage with a single balance source; the
       balance is two half sources (one on the higher of VIN and R3, one on R7), and the tails run at
       W/L 30 so that they keep their current at the bottom of the span. Quarter-unit trims on the
       network's 3:1 outputs remove the interpolation error of period four.
     - ``core_nominal`` in ``signoff/core.toml`` (pending: 0.066 LSB at typical and 0.101 LSB at
       slow_hot on the extracted core, against 0.07; doc/attempts/core_nominal.md).
   * - R4
     - At slow_hot the first conversion after a step was one code off toward the previous input on 9 of
       25 steps, and the held voltage moved during hold.
     - high
     - Folding-node and network-diode equalizers released at the sampling edge, at about 100 and 150
       ohm, and the ladder at 1.6 kohm so that the taps that the pairs kick on every full-scale step
       recover before the strobe; a cascode floor (sources at 5.4 It, 0.5 It sinks at the cascode
       outputs) recharges the folding nodes that an upward step drains, so the held voltage no
       longer rises during hold (held error 0.39 LSB at most, from 1.65). ``step_memory`` reads 1.37
       LSB at slow_cold and 1.50 at slow_hot on the extracted core, from 3.24 and 3.48 with the
       first equalizers; the rest sits in the hold-phase development of the folders and the network
       (doc/attempts/step_memory.md). Since the comparators integrate from 2 ns after the sampling
       edge the bench reads the network current into comparators that already regenerate, so its
       figures (0.35, 0.70 and 1.01 LSB at typical, slow_cold and slow_hot, none at fast_cold) are not
       comparable and the bench needs the outputs read over that window.
     - ``step_memory`` at every corner (pending), ``convert`` (first sample after each step); the
       model's memory term, measured by its clocked sweep (``model_sndr`` prints ``memory_fraction``).
   * - R5
     - NBT moved 1.4 mV after a step and recovered over more than five cycles.
     - medium
     - Part of R4; with the tails at W/L 30 the NBT diode runs at half the density and higher gm, and
       a +0.5 V step still moves NBT by about 3 mV (schematic transient at typical).
     - ``step_memory`` (pending).
   * - R6
     - The sign-off run took 66 to 71 minutes on 8 cores, about 450 CPU minutes.
     - high
     - ``core_dc`` sweeps by a slow transient up and back (40 s a run in place of 7 minutes), the
       converter transients settle for fewer idle cycles with a bounded step, and every run prints its
       own CPU seconds as ``cpu_s``. With the model's block runs, model_agree and the four faults the
       run is about 490 CPU minutes and took 104 minutes on 8 cores in the CI run of 64992ba (with one
       more simulation beside it for the first hour), over the 75 allowed; the model's block runs
       (149 CPU minutes) are the next place to save.
     - The CI run and the bench table in ``README.md``.
   * - R7
     - The encoder ORs the indices of every run end, so two run ends read far off.
     - medium
     - The encoder takes one run end, so a code with two run ends reads within one code of either.
       That logic needs about 4 ns at the slow library corner, so the word is registered on the
       falling edge of CLK, the next strobe, which leaves 6.5 ns for it and a latency of about 1.6 cycles.
     - ``encoder_sim`` cases with two and three run ends, and ``tests/encoder_tb.sv`` in ``make test``;
       ``encoder_flow.setup_slack_ns`` and ``ramp_fast.latency_cycles``.
   * - R8
     - The nominal core sweep at every corner had been run only on an earlier version of the cells.
     - medium
     - ``core_nominal`` runs it on the drawn core at every corner.
     - ``core_nominal`` in ``signoff/core.toml``.
   * - R9
     - At slow_hot the slope at the network output is 0.99 uA/LSB against 1.75 at typical, so current
       errors weigh 1.8 times more there.
     - high
     - It at 90 uA gave 1.34 uA/LSB at slow_hot and 2.39 at typical (``core_dc.slope_min_ua_per_lsb``);
       the budget is run at slow_hot as well. It is now 84 uA, which the 12 mW row leaves with the
       cascode floor and the 1.6 kohm ladder.
     - ``make budget`` at slow_hot; ``model_sndr`` at slow_hot (pending, doc/attempts/model_sndr.md).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - P1
     - A 0.10 LSB network at gm/Id 10 settles with 5 ns at typical, a developed fraction of 0.54.
     - high
     - Units of 0.95 um2 at gm/Id about 9 and It = 90 uA: the diode node settles with 1.95 ns at typical
       and 2.64 ns at slow_hot, a developed fraction of 0.85 there by hand. The model's clocked sweep
       measures the share of the DC slope present at the strobe on the extracted core: about 0.6 at
       typical and 0.45 to 0.5 at slow_hot, well short of 0.85, so comparator offsets weigh about twice
       as much as planned. The comparators now integrate from about 2 ns after the sampling edge to the
       boost, which takes in the development before the strobe, and their nodes sit near 0.95 V in
       place of 1.4 V at slow_hot: their offsets fell from about 0.7 to about 0.25 uA rms there
       (doc/attempts/model_sndr.md).
     - ``doc/budget.md``; ``crossing_error`` and ``correction_factor``; ``model_sndr`` prints
       ``developed_fraction``.
   * - P2
     - The budget's own targets give 0.85 to 0.92 LSB worst, so a pairs-only run cannot show the row out
       of reach.
     - high
     - The budget is taken from the limit; the pairs-only sweep over seeds 1 to 20 and the network bound
       with the built sizes are recorded with the attempts.
     - ``doc/budget.md``, ``doc/attempts/crossing_error.md``.
   * - P3
     - The folding nodes on the low-current side settle with about 4.5 ns, and equalizing the network
       diodes does not reach them.
     - high
     - Folding-node equalizers (``cells/folder.spice``) release with the diode equalizers at the sampling
       edge.
     - ``step_memory`` at every corner (pending).
   * - P4
     - A count of wrong codes after steps depends on each transition's own offset and gives the model no
       figure.
     - medium
     - ``step_memory`` prints ``memory_lsb`` from the held value and the network differential at the
       strobe, through the local slope.
     - ``step_memory``; ``tests/test_step_memory_post.py``.
   * - P5
     - At the first build's rates the benches, the model's block runs and the faults come to about 500
       CPU minutes.
     - high
     - See R6.
     - The CI run and the bench table in ``README.md``.

Review of the built converter
-----------------------------

The converter with its core drawn and extracted was reviewed by reading its netlists, attempts and
figures and by probes of its own benches: a transient of the step from code 50 to code 14 at slow_cold
with the comparator, network and folder nodes saved, static conversion of other inputs, a reset during
conversion and core_dc on six more seeds.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - V1
     - Nothing set the comparator nodes' level while they equalized. After large downward steps it fell
       to 0.25 V to 0.45 V, and at 25 MS/s and slow_cold the first samples kept the previous word.
     - high
     - A follower in each comparator holds the equalized nodes above a replica level (VCL) from the
       bias; the first sample reads within one code.
     - ``slow_latency`` (``ramp_slow``), ``function_crossed`` (``signoff/crossed.toml``),
       ``make slow-steps``; ``step_memory`` and ``convert``.
   * - V2
     - ``step_memory`` reads the network current at the strobe, but the comparators integrate from
       about 2 ns after the sampling edge, so at fast_cold it gives no value.
     - high
     - Not done yet: the bench still reads the current at the strobe.
     - ``step_memory`` (pending).
   * - V3
     - ``model_sndr`` misses 32 dB at every corner but slow_cold, most at slow_hot, where the comparator
       offsets weigh about 0.45 LSB on the integrated slope.
     - high
     - Comparator nodes near 0.95 V and integration from about 2 ns after the sampling edge (offsets
       from about 0.7 to 0.25 uA rms at slow_hot); three attempts recorded.
     - ``model_sndr`` (pending, ``doc/attempts/model_sndr.md``).
   * - V4
     - The whole ``.ci/run`` took 104 minutes against 75.
     - high
     - The short configurations run beside the converter's. The CI run of 76d72cc took 48 minutes and
       about 270 CPU minutes, half the CPU time of the earlier run; ramp_fast alone at typical took 491
       CPU seconds before the comparator floor and 520 after it, so most of that difference lies in the
       earlier run's machine or load.
     - The CI run and the bench table in ``README.md``.
   * - V5
     - Settled codes read one high on inputs well inside their code at typical, and the P and N output
       nets differ by up to 10 fF of wiring.
     - high
     - In part: the model's comparator run loads each input with its own net's extracted wiring. The
       routes are not balanced yet.
     - ``convert`` at typical; ``model_agree`` (pending).
   * - V6
     - After SPEED rises the codes are wrong for about 1.25 us.
     - medium
     - Not done yet; the datasheet states the recovery time.
     - ``make speed-change``, recorded in the datasheet.
   * - V7
     - The correction factor sat at 1.204 against 1.2 on the extracted core, and any change to the
       devices moves it; the specification states it on the schematic.
     - low
     - ``signoff/schematic.toml`` holds the schematic figure; three attempts recorded.
     - ``correction_factor`` and ``correction_factor_schematic`` (pending,
       ``doc/attempts/correction_factor.md``).

Review of the plan revised after the built converter
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - W1
     - At slow_hot the pairs alone take 0.135 of the 0.205 LSB squared that 32 dB leaves, so the row is
       expected out of reach there.
     - high
     - Not done yet: the pairs-only ``model_sndr`` run at slow_hot has not been made.
     - ``model_sndr`` (pending).
   * - W2
     - The ICC and bistable pairs give about 0.16 uA of offset, which no slope gain removes.
     - high
     - Comparator offsets split by device group at slow_hot (``doc/attempts/model_sndr.md``); the ICC
       and bistable pairs are not yet resized to the 0.05 and 0.04 uA budget.
     - The comparator block runs of ``model_sndr``.
   * - W3
     - The bistable pair regenerates until EQ closes, so the nodes swing rail to rail and their charge
       is left to the ICC surplus.
     - high
     - In part: the common-mode floor of V1 restores the nodes while they equalize. The BOOST-gated
       switch that stops the swing is not built.
     - ``step_memory``; ``make slow-steps``.
   * - W4
     - ``step_memory`` compares with a reference taken at most four samples after the step.
     - medium
     - In part: the bench prints the drift between the last two reference samples of each target
       (``settled_drift_lsb``, up to 0.04 LSB at slow_cold in the CI run of 64992ba) but does not
       fail on it.
     - ``step_memory`` (pending).
   * - W5
     - The benches other than ``model_sndr`` already come to about 330 CPU minutes.
     - medium
     - No bench was cut; in the CI run of 76d72cc the benches other than ``model_sndr`` took about
       195 CPU minutes and all of them about 270.
     - The CI run and the bench table in ``README.md``.
