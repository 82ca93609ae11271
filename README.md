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

The core in every converter bench, in core_dc and in the model's block runs of signoff/orrfoldsense.toml and signoff/crossed.toml is the extracted layout (capacitance only, fingers joined again); every other block is its schematic. signoff/schematic.toml runs core_dc on the schematic core, where the specification states the correction factor. The figures come from the `.ci/run` on a clean clone of commit 76d72cc unless a line names another run; `signoff sim` runs name their bench and corner. The locked corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C), slow_hot (ss, 1.62 V, 100 C, high R and C) and fast_cold (ff, 1.98 V, -20 C, low R and C); core_dc runs 20 fixed mismatch seeds at typical and model_sndr seeds 1 to 5 at every corner. signoff/crossed.toml runs convert at one crossed corner, slow_cold_high (ss, 1.98 V, -20 C, high R and C). The encoder runs as RTL in `d_cosim`, so no figure counts its supply current. A row marked unmet is listed in `signoff/pending` with its reason. The other crossed corners, run once outside CI, are in [doc/crossed_corners.md](doc/crossed_corners.md), and doc/datasheet.md gives the converter's figures for its user.

### Rows of the specification

| Row | Figure (bench) | Limit | Typical | Worst of the corners | Source | Status |
|---|---|---|---|---|---|---|
| ramp_missing_codes | `ramp_fast.missing_codes` | at most 0 | 0 | 0 at every corner | extracted core | met |
| ramp_monotonic | `ramp_fast.nonmonotonic_steps` | at most 0 | 0 | 0 at every corner | extracted core | met |
| latency | `ramp_fast.latency_cycles` | at most 2 | 1.625 | 1.635 at slow_cold and slow_hot | extracted core | met |
| fast_power | `ramp_fast.power_mw` | at most 12 mW | 11.74 | typical only | extracted core | met |
| function_typical | `convert.code_error_max` | at most 1 | 1 | typical only | extracted core | met |
| function_corners | `convert.code_error_max` | at most 1 | 1 | 2 at slow_cold | extracted core | unmet |
| crossing_error | `core_dc.crossing_error_max_lsb` | at most 0.75 LSB | 0.464 to 1.012 over 20 seeds | 10 of 20 above the limit | extracted core | unmet |
| correction_factor (specification: schematic) | `core_dc.correction_factor`, signoff/schematic.toml | at least 1.2 | 1.174, mean of 20 seeds | 1.034 to 1.301 a seed | schematic core | unmet |
| correction_factor (locked row, extracted) | `core_dc.correction_factor` | at least 1.2 | 1.221, mean of 20 seeds | 1.034 to 1.523 a seed | extracted core | met |
| slow_missing_codes | `ramp_slow.missing_codes` | at most 0 | 0 | 0 at every corner | extracted core | met |
| slow_monotonic | `ramp_slow.nonmonotonic_steps` | at most 0 | 0 | 0 at every corner | extracted core | met |
| slow_current_ratio | `mode_current.current_ratio` | at most 0.40 | 0.2585 | 0.2599 at fast_cold | extracted core | met |
| th_settling | `th_settle.tau_ns` | at most 0.5 ns | 0.3496 | 0.4397 at slow_cold | schematic track-and-hold, extracted core load | met |
| model_sndr | `model_sndr.sndr_db` | at least 32 dB | 29.42 to 32.80 over seeds 1 to 5 | 26.50 at slow_hot (seed 3) | model, block runs of the extracted core | unmet |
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
| stretch_correction_factor | `core_dc.correction_factor` | at least 1.4 (stretch) | 1.221, mean of 20 seeds | 1.034 to 1.523 a seed | extracted core | unmet |

The specification states the correction factor on schematic transistors, so the schematic figure decides the row. The locked row of signoff/orrfoldsense.toml judges the same figure on the extracted core, which is recorded beside it.

Project rows:

| Row | Figure (bench) | Limit | Typical | Worst of the corners | Source | Status |
|---|---|---|---|---|---|---|
| slow_latency | `ramp_slow.latency_cycles` | at most 2 | 1.53 | 1.53 at every corner | extracted core | met |
| function_crossed (signoff/crossed.toml) | `convert.code_error_max` | at most 1 | | 1 at slow_cold_high | extracted core | met |
| step_memory | `step_memory.memory_lsb` | at most 0.25 LSB | 0.3475 | 1.013 at slow_hot; fast_cold gave no value | extracted core | unmet |
| range_flags | `range_test.range_errors` | at most 0 | 6 of 9 samples | typical only | extracted core | unmet, a listed miss until the range comparators exist |
| core_nominal (signoff/core.toml) | `core_dc.crossing_error_max_lsb`, no mismatch | at most 0.07 LSB | 0.0662 | 0.1002 at slow_hot | extracted core | unmet |

One figure outside the rows: fast-mode power is a row at typical only and reads 13.39 mW at fast_cold (1.98 V).

### Every figure the benches print, at typical and at the worst corner

| Bench | Figures |
|---|---|
| convert, typical / fast_cold / slow_cold / slow_hot | code_error_max 1 / 1 / 2 / 1 |
| convert, slow_cold_high (signoff/crossed.toml) | code_error_max 1 |
| core_dc (20 seeds at typical, least / mean / greatest) | correction_factor 1.034 / 1.221 / 1.523, crossing_error_max_lsb 0.4639 / 0.7244 / 1.012, crossing_error_rms_lsb 0.2104 / 0.3092 / 0.4283, output_cm_off_ua 11.63 / 12.62 / 13.56, output_cm_on_ua 19.32 / 20.94 / 22.49, slope_min_ua_per_lsb 2.24 / 2.305 / 2.359, sweep_hysteresis_max_lsb 0.0157 / 0.0162 / 0.0166, systematic_error_max_lsb 0.0477 / 0.2313 / 0.384 |
| core_dc, schematic core (signoff/schematic.toml, 20 seeds, least / mean / greatest) | correction_factor 1.034 / 1.174 / 1.301, crossing_error_max_lsb 0.626 / 0.724 / 0.947 (5 of 20 above 0.75), crossing_error_rms_lsb 0.231 / 0.316 / 0.429 |
| encoder_flow | setup_slack_ns 2.579, hold_slack_ns 0.4303, route_violations 0 |
| encoder_sim | failures 0, reset_unknowns 0, verilator_failures 0 |
| mode_current, typical | fast_current_ma 6.122, slow_current_ma 1.582, current_ratio 0.2585 |
| mode_current, fast_cold | fast_current_ma 6.332, slow_current_ma 1.646, current_ratio 0.2599 |
| mode_current, slow_cold | fast_current_ma 5.553, slow_current_ma 1.424, current_ratio 0.2564 |
| mode_current, slow_hot | fast_current_ma 5.94, slow_current_ma 1.542, current_ratio 0.2597 |
| model_agree, typical | matching_codes 108, max_code_difference 1 |
| model_sndr, typical, seeds 1 to 5 | sndr_db 30.62, 32.80, 29.42, 32.18, 32.38 |
| model_sndr, slow_cold, seeds 1 to 5 | sndr_db 32.91, 33.83, 31.37, 33.08, 33.82 |
| model_sndr, slow_hot, seeds 1 to 5 | sndr_db 28.42, 29.99, 26.50, 28.52, 29.47 |
| model_sndr, fast_cold, seeds 1 to 5 | sndr_db 30.86, 31.69, 28.83, 30.77, 32.07 |
| model_sndr, all 20 runs (least / mean / greatest) | developed_fraction 0.4165 / 0.4658 / 0.5271, memory_fraction -0.0094 / -0.0054 / -0.0017 |
| ramp_150, typical | power_mw 12.36, supply_mw 11.7, references_mw 0.6212, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.69 |
| ramp_fast, typical | power_mw 11.74, supply_mw 11.08, references_mw 0.6214, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.625 |
| ramp_fast, fast_cold | power_mw 13.39, supply_mw 12.62, references_mw 0.7343, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.62 |
| ramp_fast, slow_cold | power_mw 9.637, supply_mw 9.042, references_mw 0.5622, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.635 |
| ramp_fast, slow_hot | power_mw 10.23, supply_mw 9.662, references_mw 0.5304, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.635 |
| ramp_slow, typical | power_mw 3.563, supply_mw 2.905, references_mw 0.6217, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.53 |
| ramp_slow, fast_cold | power_mw 4.103, supply_mw 3.329, references_mw 0.7346, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.53 |
| ramp_slow, slow_cold | power_mw 2.947, supply_mw 2.352, references_mw 0.5624, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.53 |
| ramp_slow, slow_hot | power_mw 3.106, supply_mw 2.543, references_mw 0.5307, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.53 |
| range_test, typical | range_errors 6 (0.70 V reads 19, 1.40 V reads 47 and 48, no flag) |
| step_memory, typical | memory_lsb 0.3475, held_error_lsb 0.3154, worst_step_from_lsb 63.5, worst_step_to_lsb 9.3, worst_step_held_lsb 0.3154, settled_drift_lsb 0.009, slope_min_ua_per_lsb 0.2481 |
| step_memory, fast_cold | no value: step_memory_post refused the local slope of output 8 at the target 40.4 LSB (0.084 uA/LSB), see the row step_memory in `signoff/pending` |
| step_memory, slow_cold | memory_lsb 0.6831, held_error_lsb 0.2978, worst_step_from_lsb 63.5, worst_step_to_lsb 22.6, worst_step_held_lsb 0.2005, settled_drift_lsb 0.0439, slope_min_ua_per_lsb 0.3745 |
| step_memory, slow_hot | memory_lsb 1.013, held_error_lsb 0.4529, worst_step_from_lsb 63.5, worst_step_to_lsb 22.6, worst_step_held_lsb 0.1632, settled_drift_lsb 0.0057, slope_min_ua_per_lsb 0.1952 |
| th_settle, typical / fast_cold / slow_cold / slow_hot | tau_ns 0.3496 / 0.3032 / 0.4397 / 0.4236 |

### CPU time of each bench

Each deck prints its own CPU seconds (`cpu_s`, read from /proc by `benches/cpu_time.py`); each command bench prints the CPU seconds of the simulations that it starts. Each ngspice run is one single-threaded process.

| Bench | Runs | CPU minutes, all runs | Longest run, minutes |
|---|---|---|---|
| model_sndr | 20 | 74.1 | 4.1 |
| ramp_slow | 4 | 55.7 | 15.6 |
| ramp_fast | 4 | 42.3 | 11.2 |
| convert | 4 | 20.5 | 5.5 |
| mode_current | 4 | 13.1 | 3.5 |
| model_agree | 1 | 12.8 | 12.8 |
| step_memory | 4 (3 gave a value) | 12.3 | 3.3 |
| ramp_150 | 1 | 8.8 | 8.8 |
| core_dc | 20 | 6.2 | 0.4 |
| range_test | 1 | 1.7 | 1.7 |
| th_settle | 4 | 1.3 | 0.4 |
| encoder_flow, encoder_sim | 1 each | about 2 and 1 (separate runs of the scripts; they print no cpu_s) | |
| convert (signoff/crossed.toml) | 1 | 5.2 | 5.2 |
| core_dc (signoff/schematic.toml) | 20 | 6.9 | 0.4 |
| core_dc (signoff/core.toml) | 4 | 5.6 | 1.5 |
| all benches above | | about 270 | |

The whole `.ci/run` on a clean clone of 76d72cc took 2899 s (48 minutes) on 8 cores and ended with exit status 0, with nothing else running on the machine: build and `make test` about 1 minute, then `signoff run signoff/orrfoldsense.toml` 2831 s (SIGNOFF OPEN), of which 2287 s for the benches and 543 s for the three planted faults, each caught. Beside it ran `signoff run` on signoff/core.toml (262 s, SIGNOFF OPEN, core_nominal pending), signoff/crossed.toml (479 s, SIGNOFF PASS) and signoff/schematic.toml (138 s, SIGNOFF OPEN, correction_factor_schematic pending). The CPU minutes are about half those of the CI run of 64992ba (about 490). ramp_fast at typical, run alone once without and once with the comparators' common-mode floor (`signoff sim`), took 491 and 520 CPU seconds, so the floor adds about 6 % and the rest of the difference lies in the load or the machine of the earlier run, which was not measured apart. model_sndr and the two long ramps are still the places to save.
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
| `make slow-steps` | converts nine inputs after large downward steps at 25 MS/s at the four corners and prints the codes (outside CI, about 12 CPU minutes) |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what is missing, builds from source, runs `make test` and `signoff run` on every configuration (the short ones beside the converter's), and prints `signoff/pending` |

A figure that is not met yet, and every part of the specification that is not built yet, is listed in `signoff/pending` with its reason. `doc/design_review.rst` holds the review of the plan and the test or run that covers each finding, `doc/failures.md` the design failures met so far, `doc/attempts/` the recorded attempts on each missed row, `doc/budget.md` with `doc/budget_table.md` the mismatch budget, and `doc/crossed_corners.md` the runs at the crossed corners.
