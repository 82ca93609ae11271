# Orrfoldsense

Orrfoldsense is a 6-bit, 100 MS/s folding-interpolating analog-to-digital converter on SKY130 (sky130A). It digitizes a processor's core rail from 0.8 V to 1.3 V (1 LSB is 7.8125 mV) within two clock cycles, so that a droop controller can stretch the clock before timing fails. A 25 MS/s mode at a quarter of the bias current serves DVFS telemetry.

The converter is built around a current-mode active averaging-interpolation network. Four fold-by-4 folders of cross-connected nfet_01v8_lvt pairs return folded currents. A single stage of nfet current mirrors adds one third of each neighbouring folder's current to each folder's own and interpolates by four, which gives sixteen folded signals and 64 zero crossings. The ring closes through the first folder's swapped outputs, because one fold spacing beyond the fourth folder that signal is inverted.

## Block diagram

```
VIN -> th -> +-> core: folder x4 -> network (1/3 averaging, x4 interpolation) -> comparator x16 -+-> encoder -> D[5:0], UNDER, OVER
             +-> coarse_pair x3 -----------------------------------------------> comparator x3 --+
VREFT, VREFB -> ladder -> folder and coarse taps     IREF, SPEED -> bias     CLK -> clockgen
```

| Block | File | Contents |
|---|---|---|
| th | `cells/th.spice` | lvt transmission gate with trimmed dummies, 0.35 pF cap_mim_m3_1 hold capacitor (the core's input wiring and pair gates load it as well) |
| ladder | `cells/ladder.spice` | 32 res_high_po segments of 31.25 mV from 0.55 V to 1.55 V, 1.6 kohm in all |
| core | `cells/core.spice` | four folders (`cells/folder.spice`, pairs of 20 um2 a device, It = 84 uA, a 0.5 It floor under each cascode) and the network (`cells/network.spice`), both with equalizers that short their differential nodes while the track-and-hold tracks; drawn by `layout/core.tcl` (below) |
| coarse_pair | `cells/coarse_pair.spice` | lvt pair with folded cascode output at 16, 32 and 48 LSB |
| comparator | `cells/comparator.spice` | regenerative current comparator with ICC sources, equalizer, a common-mode floor while it equalizes, boost latch and SR latch |
| bias | `cells/bias.spice` | mirrors from IREF, SPEED selects full or quarter current, replicas for the common-mode sources, for the fine and coarse comparator ICC gates (the fine one follows AVG_EN) and for the comparators' common-mode floor (VCL) |
| clockgen | `cells/clockgen.spice` | track, equalize, boost and encoder clocks from CLK |
| encoder | `rtl/encoder.sv` | bubble correction, one graded run end for the fine position, coarse-fine synchronization, one register stage; placed and routed on sky130_fd_sc_hd by `scripts/encoder_flow.sh` |
| model | `model/orrfoldsense_model.sv` | real-number SystemVerilog model around the encoder RTL, with its parameters from block runs (`model/blocks.py`) |
| adc | `cells/adc.spice` | `adc_analog` wires the analog blocks; `adc` adds the encoder, which the testbenches run through `d_cosim` |

## Results

The core in every converter bench, in core_dc and in the model's block runs is the extracted layout (capacitance only, fingers joined again); every other block is its schematic. The figures come from the `.ci/run` on a clean clone of commit 64992ba (`signoff run signoff/orrfoldsense.toml`) unless a line names another run; `signoff sim` runs name their bench and corner. The locked corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C), slow_hot (ss, 1.62 V, 100 C, high R and C) and fast_cold (ff, 1.98 V, -20 C, low R and C); core_dc runs 20 fixed mismatch seeds at typical and model_sndr seeds 1 to 5 at every corner. The encoder runs as RTL in `d_cosim`, so no figure counts its supply current. A row marked unmet is listed in `signoff/pending` with its reason. The crossed corners, run once outside CI, are in [doc/crossed_corners.md](doc/crossed_corners.md), and doc/datasheet.md gives the converter's figures for its user.

### Rows of the specification

| Row | Figure (bench) | Limit | Typical | Worst of the corners | Source | Status |
|---|---|---|---|---|---|---|
| ramp_missing_codes | `ramp_fast.missing_codes` | at most 0 | 0 | 0 at every corner | extracted core | met |
| ramp_monotonic | `ramp_fast.nonmonotonic_steps` | at most 0 | 0 | 0 at every corner | extracted core | met |
| latency | `ramp_fast.latency_cycles` | at most 2 | 1.625 | 1.635 at slow_cold and slow_hot | extracted core | met |
| fast_power | `ramp_fast.power_mw` | at most 12 mW | 11.72 | typical only | extracted core | met |
| function_typical | `convert.code_error_max` | at most 1 | 1 | typical only | extracted core | met |
| function_corners | `convert.code_error_max` | at most 1 | 1 | 2 at slow_cold | extracted core | unmet |
| crossing_error | `core_dc.crossing_error_max_lsb` | at most 0.75 LSB | 0.548 to 1.305 over 20 seeds | 11 of 20 above the limit | extracted core | unmet |
| correction_factor | `core_dc.correction_factor` | at least 1.2 | 1.204, mean of 20 seeds | 1.066 to 1.552 a seed | extracted core | met |
| slow_missing_codes | `ramp_slow.missing_codes` | at most 0 | 0 | 0 at every corner | extracted core | met |
| slow_monotonic | `ramp_slow.nonmonotonic_steps` | at most 0 | 0 | 0 at every corner | extracted core | met |
| slow_current_ratio | `mode_current.current_ratio` | at most 0.40 | 0.2583 | 0.2596 at fast_cold and slow_hot | extracted core | met |
| th_settling | `th_settle.tau_ns` | at most 0.5 ns | 0.3497 | 0.4397 at slow_cold | schematic track-and-hold, extracted core load | met |
| model_sndr | `model_sndr.sndr_db` | at least 32 dB | 30.69 to 32.72 over seeds 1 to 5 | 27.78 at slow_hot (seed 3) | model, block runs of the extracted core | unmet |
| model_matches | `model_agree.matching_codes` | at least 124 | 108 | typical only | model against the extracted core | unmet |
| model_difference | `model_agree.max_code_difference` | at most 1 | 1 | typical only | model against the extracted core | met |
| encoder_failures | `encoder_sim.failures` | at most 0 | 0 | one run | model with ideal parameters, Icarus Verilog | met |
| encoder_reset_unknowns | `encoder_sim.reset_unknowns` | at most 0 | 0 | one run | Icarus Verilog | met |
| encoder_verilator_failures | `encoder_sim.verilator_failures` | at most 0 | 0 | one run | Verilator | met |
| encoder_setup_slack | `encoder_flow.setup_slack_ns` | at least 0 ns | 2.5791 | slow library corner | routed encoder, OpenRCX | met |
| encoder_hold_slack | `encoder_flow.hold_slack_ns` | at least 0 ns | 0.4303 | fast library corner | routed encoder, OpenRCX | met |
| encoder_route_violations | `encoder_flow.route_violations` | at most 0 | 0 | one run | routed encoder | met |
| stretch_150_missing_codes | `ramp_150.missing_codes` | at most 0 (stretch) | 0 | typical only | extracted core | met |
| stretch_150_monotonic | `ramp_150.nonmonotonic_steps` | at most 0 (stretch) | 0 | typical only | extracted core | met |
| stretch_correction_factor | `core_dc.correction_factor` | at least 1.4 (stretch) | 1.204, mean of 20 seeds | 1.066 to 1.552 a seed | extracted core | unmet |

Project rows:

| Row | Figure (bench) | Limit | Typical | Worst of the corners | Source | Status |
|---|---|---|---|---|---|---|
| step_memory | `step_memory.memory_lsb` | at most 0.25 LSB | 0.3536 | 1.008 at slow_hot; fast_cold gave no value | extracted core | unmet |
| range_flags | `range_test.range_errors` | at most 0 | 6 of 9 samples | typical only | extracted core | unmet, a listed miss until the range comparators exist |
| core_nominal (signoff/core.toml) | `core_dc.crossing_error_max_lsb`, no mismatch | at most 0.07 LSB | 0.0664 | 0.1005 at slow_hot | extracted core | unmet |

Two figures outside the rows: fast-mode power is a row at typical only and reads 13.37 mW at fast_cold (1.98 V); in slow mode at slow_cold the latency marker is read only 3.53 cycles after its step (`ramp_slow.latency_cycles`, no row), the step memory of the quarter-current core.

### Every figure the benches print, at typical and at the worst corner

| Bench | Figures |
|---|---|
| convert, typical / fast_cold / slow_cold / slow_hot | code_error_max 1 / 1 / 2 / 1 |
| core_dc (20 seeds at typical, least / mean / greatest) | correction_factor 1.066 / 1.204 / 1.552, crossing_error_max_lsb 0.548 / 0.7954 / 1.305, crossing_error_rms_lsb 0.2369 / 0.3297 / 0.4407, output_cm_off_ua 11.55 / 12.62 / 13.65, output_cm_on_ua 19.11 / 20.94 / 22.6, slope_min_ua_per_lsb 2.24 / 2.309 / 2.379, sweep_hysteresis_max_lsb 0.01563 / 0.01621 / 0.01679, systematic_error_max_lsb 0.119 / 0.2629 / 0.4629 |
| encoder_flow | setup_slack_ns 2.579, hold_slack_ns 0.4303, route_violations 0 |
| encoder_sim | failures 0, reset_unknowns 0, verilator_failures 0 (5,438 checks in each simulator) |
| mode_current, typical | fast_current_ma 6.11, slow_current_ma 1.578, current_ratio 0.2583 |
| mode_current, fast_cold | fast_current_ma 6.319, slow_current_ma 1.64, current_ratio 0.2596 |
| mode_current, slow_cold | fast_current_ma 5.539, slow_current_ma 1.419, current_ratio 0.2561 |
| mode_current, slow_hot | fast_current_ma 5.928, slow_current_ma 1.539, current_ratio 0.2596 |
| model_agree, typical | matching_codes 108, max_code_difference 1 |
| model_sndr, typical, seeds 1 to 5 | sndr_db 31.17, 32.72, 31.11, 31.89, 30.69 |
| model_sndr, slow_cold, seeds 1 to 5 | sndr_db 33.14, 33.87, 32.94, 31.94, 32.65 |
| model_sndr, slow_hot, seeds 1 to 5 | sndr_db 28.36, 29.65, 27.78, 28.50, 27.84 |
| model_sndr, fast_cold, seeds 1 to 5 | sndr_db 29.69, 30.84, 29.91, 31.59, 29.96 |
| model_sndr, all 20 runs (least / mean / greatest) | developed_fraction 0.4156 / 0.4658 / 0.5326, memory_fraction -0.00893 / -0.004622 / -0.0003 |
| ramp_150, typical | power_mw 12.33, supply_mw 11.67, references_mw 0.6212, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.69 |
| ramp_fast, typical | power_mw 11.72, supply_mw 11.06, references_mw 0.6214, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.625 |
| ramp_fast, fast_cold | power_mw 13.37, supply_mw 12.59, references_mw 0.7343, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.62 |
| ramp_fast, slow_cold | power_mw 9.612, supply_mw 9.017, references_mw 0.5622, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.635 |
| ramp_fast, slow_hot | power_mw 10.21, supply_mw 9.642, references_mw 0.5304, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.635 |
| ramp_slow, typical | power_mw 3.556, supply_mw 2.898, references_mw 0.6217, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.53 |
| ramp_slow, fast_cold | power_mw 4.093, supply_mw 3.318, references_mw 0.7347, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.53 |
| ramp_slow, slow_cold | power_mw 2.939, supply_mw 2.344, references_mw 0.5624, missing_codes 0, nonmonotonic_steps 0, latency_cycles 3.53 |
| ramp_slow, slow_hot | power_mw 3.1, supply_mw 2.537, references_mw 0.5307, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.53 |
| range_test, typical | range_errors 6 (0.70 V reads 19, 1.40 V reads 47, no flag) |
| step_memory, typical | memory_lsb 0.3536, held_error_lsb 0.3149, worst_step_from_lsb 63.5, worst_step_to_lsb 9.3, worst_step_held_lsb 0.3149, settled_drift_lsb 0.01, slope_min_ua_per_lsb 0.2401 |
| step_memory, fast_cold | no value: step_memory_post refused the local slope of output 8 at the target 40.4 LSB (0.063 uA/LSB), see the row step_memory in `signoff/pending` |
| step_memory, slow_cold | memory_lsb 0.7005, held_error_lsb 0.2996, worst_step_from_lsb 63.5, worst_step_to_lsb 22.6, worst_step_held_lsb 0.2004, settled_drift_lsb 0.0384, slope_min_ua_per_lsb 0.3702 |
| step_memory, slow_hot | memory_lsb 1.008, held_error_lsb 0.4533, worst_step_from_lsb 63.5, worst_step_to_lsb 22.6, worst_step_held_lsb 0.1645, settled_drift_lsb 0.0062, slope_min_ua_per_lsb 0.1927 |
| th_settle, typical / fast_cold / slow_cold / slow_hot | tau_ns 0.3496 / 0.3032 / 0.4397 / 0.4236 |

### CPU time of each bench

Each deck prints its own CPU seconds (`cpu_s`, read from /proc by `benches/cpu_time.py`); each command bench prints the CPU seconds of the simulations that it starts. Each ngspice run is one single-threaded process. The CI run ran eight runs at a time, so a run's CPU time is longer than on an idle machine.

| Bench | Runs | CPU minutes, all runs | Longest run, minutes |
|---|---|---|---|
| model_sndr | 20 | 149.1 | 8.4 |
| ramp_slow | 4 | 96.8 | 26.6 |
| ramp_fast | 4 | 78.7 | 20.9 |
| convert | 4 | 38.5 | 10.1 |
| step_memory | 4 (3 gave a value) | 28.2 | 7.7 |
| model_agree | 1 | 28.0 | 28.0 |
| mode_current | 4 | 22.1 | 5.7 |
| ramp_150 | 1 | 20.8 | 20.8 |
| core_dc | 20 | 13.0 | 0.7 |
| range_test | 1 | 3.7 | 3.7 |
| th_settle | 4 | 2.3 | 0.7 |
| encoder_flow, encoder_sim | 1 each | about 2 and 1 (separate runs of the scripts; they print no cpu_s) | |
| core_dc (signoff/core.toml) | 4 | about 8 | 2.1 |
| all benches above | | about 490 | |

The whole `.ci/run` on a clean clone of 64992ba took 6223 s (104 minutes) on 8 cores and ended with exit status 0, over the 75 minutes that the project allows: build and `make test` about 2 minutes, `signoff run signoff/core.toml` 193 s (SIGNOFF OPEN, core_nominal pending), `signoff run signoff/orrfoldsense.toml` 5931 s (SIGNOFF OPEN), of which 4568 s for the benches and 1363 s for the three planted faults, each caught. For its first hour one more single-threaded simulation (`make speed-change`) ran on the same machine, so about nine runs shared the eight cores then; by an estimate from that overlap, about 8 of the 104 minutes. The CPU time rose from about 400 to about 490 minutes since the run of 515ff2a, partly from that sharing and probably partly from the comparators, whose nodes now move through the whole integration window; the second part was not measured apart. The model's block runs (149 CPU minutes over 20 runs, each with its own clocked sweep of about 3 minutes) and the two long ramps are the places to save.

## Layout of the core

`layout/core.tcl` draws the core (the four folders, the network and the decoupling arrays on NBT and PCAS) in Magic from the kit's device generators and draws every wire itself. Each input pair is ABBA on shared diffusion with its source node in the middle of each half; the tails, the balance half tails and the common-mode sources are interdigitated; each network mirror is an array around its diode, with every branch's units dealt into four quarters mirrored about the diode halves and dummies at the array ends, and each quarter-unit trim is a stack of four fingers beside a unit of its own output. `make layout` writes build/layout/core.gds (never committed) and `make layout-plot` the picture below; `make build` also extracts the core through `signoff extract signoff/core.toml core` (capacitance only) and joins the fingers that Magic extracts one by one again (`layout/merge_fingers.py`) into build/layout/core_merged.spice, which every bench of signoff/orrfoldsense.toml runs in place of the core's schematic. signoff/core.toml signs the core off alone: DRC, LVS, extraction and the row core_nominal. The drawn core measures about 0.33 mm2 (327,544 um2, figure core.area_um2 of the CI run of `signoff run signoff/core.toml`, from the layout).

![Core layout](doc/core_layout.png)

## Model and encoder

The real-number model (`model/orrfoldsense_model.sv`) wraps the encoder RTL and runs under Icarus Verilog and Verilator; doc/datasheet.md (section Model) lists its ports and parameter file. `model/blocks.py` makes the parameters from block runs of the extracted core and the schematic blocks at the corner and seed under test: a DC core sweep for the comparators' input level, a clocked sweep of the track-and-hold and core at 1.5 LSB an edge for the crossings and slopes of the current that the comparators integrate and the hold step, six full-scale steps for the memory, two comparator staircases for the offsets and delays (each input loaded with its core output net's extracted wiring), and the track-and-hold settling run for the tracking time constant. `model_sndr` runs them and then the model at 23 MHz, -0.5 dBFS, 4096 coherent samples; `model_agree` runs them at typical beside the ramp_fast deck and compares the 128 ramp codes.

`encoder_sim` checks the model with ideal parameters and a second encoder instance under both simulators: reset, every code centre, the flagged ranges, a ramp, a sine, codes with two and three run ends, and coarse thresholds moved by up to 7 LSB. `encoder_flow` (`scripts/encoder_flow.sh`) runs the kit's OpenROAD flow on the encoder for sky130_fd_sc_hd at 100 MHz and times the routed block with OpenRCX parasitics at two corners with a 5 % derate (0.95 early, 1.05 late).

| Flow setting | Value |
|---|---|
| slow corner | sky130_fd_sc_hd__ss_n40C_1v60 (colder is slower at this supply; it covers 1.62 V and -20 C) |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95 (the kit has no fast library above 1.95 V) |
| clock | ECLK, which rises on the falling edge of CLK (the strobe) |
| input delay | 3.5 ns at most and 0.6 ns at least after ECLK for the comparator word, so the logic before the register has 6.5 ns; some comparator outputs change later than 3.5 ns, which the flow does not time |
| die | 6168 um2 (about 78.5 um x 78.5 um) at a core utilization of 40 % (the run of `scripts/encoder_flow.sh` on the encoder as built) |
| cells | 405 after floorplan (8 flip-flops), in that same run |

## Pins

| Pin | Type | Function |
|---|---|---|
| VIN | analog input | input, 0.8 V to 1.3 V |
| VREFT, VREFB | analog input | ladder ends, 1.55 V and 0.55 V |
| IREF | analog input | 20 uA bias current into the pin |
| CLK | digital input | sample clock, 50 % duty, the rising edge samples |
| SPEED | digital input | 1 for 100 MS/s, 0 for 25 MS/s at a quarter of the bias current |
| AVG_EN | digital input | 1 in normal operation; 0 turns the neighbour branches of the network off, for characterization |
| RST_N | digital input | encoder reset, active low |
| D0 to D5, UNDER, OVER | digital output | binary code and range flags, registered on the falling edge of CLK |
| VDD, VSS | supply | 1.62 V to 1.98 V |

## Building and testing

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a run whose last line reads `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE `d_cosim` and its Icarus Verilog bridge (`ivlng.so`) | every testbench |
| Icarus Verilog 13 and Verilator 5 | the encoder, the model and their benches |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys | the encoder's place and route (`encoder_flow`) |
| Python 3 with NumPy | post scripts and tests |
| Magic 8.3 | draws the core from `layout/core.tcl` |
| the `klayout` Python module (the interpreter in `$PYTHON_EXE`) | draws doc/core_layout.png (`make layout-plot`, outside CI) |
| Matplotlib (`pip install matplotlib`) | draws the datasheet curves (`make plots`, outside CI) |
| sky130A under `$PDK_ROOT` | device models and the Magic technology |

| Command | What it does |
|---|---|
| `make test` | builds the encoder, runs its self-checking testbench and the tests of every post script; this is the test command of CI |
| `make build` | builds the encoder, draws the core, extracts it and joins its fingers (build/layout/core_merged.spice) |
| `make layout`, `make layout-plot` | draws the core into build/layout/core.gds; redraws doc/core_layout.png |
| `make budget` | core_dc with mismatch in one device group at a time; writes doc/budget_table.md (outside CI) |
| `make crossed` | the shortest bench of each block at the crossed corners of doc/crossed_corners.md (outside CI) |
| `make demo` | converts sixteen static inputs at the typical corner and prints the codes |
| `make plots` | runs model_sndr at typical and slow_hot and draws the model's DNL, INL and SNDR curves and the ramp of the last model_agree run into doc/ (outside CI; its histogram arithmetic has no tests of its own) |
| `make encoder-flow` | places and routes the encoder and prints its slack and routing violations |
| `make encoder-sim` | runs the encoder bench around the model under Icarus Verilog and Verilator |
| `make speed-change` | converts a static input through a change of SPEED each way at typical and prints the settling times (outside CI, about 50 CPU minutes) |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what is missing, builds from source, runs `make test` and `signoff run` on every configuration, and prints `signoff/pending` |

A figure that is not met yet, and every part of the specification that is not built yet, is listed in `signoff/pending` with its reason. `doc/design_review.rst` holds the review of the plan and the test or run that covers each finding, `doc/failures.md` the design failures met so far, `doc/attempts/` the recorded attempts on each missed row, `doc/budget.md` with `doc/budget_table.md` the mismatch budget, and `doc/crossed_corners.md` the runs at the crossed corners.
