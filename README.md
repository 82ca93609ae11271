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
| comparator | `cells/comparator.spice` | regenerative current comparator with ICC sources, equalizer, boost latch and SR latch |
| bias | `cells/bias.spice` | mirrors from IREF, SPEED selects full or quarter current, replicas for the common-mode sources and for the fine and coarse comparator ICC gates (the fine one follows AVG_EN) |
| clockgen | `cells/clockgen.spice` | track, equalize, boost and encoder clocks from CLK |
| encoder | `rtl/encoder.sv` | bubble correction, one graded run end for the fine position, coarse-fine synchronization, one register stage; placed and routed on sky130_fd_sc_hd by `scripts/encoder_flow.sh` |
| model | `model/orrfoldsense_model.sv` | real-number SystemVerilog model around the encoder RTL, with its parameters from block runs (`model/blocks.py`) |
| adc | `cells/adc.spice` | `adc_analog` wires the analog blocks; `adc` adds the encoder, which the testbenches run through `d_cosim` |

## Results

The core in every converter bench and in core_dc is the extracted layout (capacitance only, fingers joined again); every other block is its schematic. The figures come from the `.ci/run` on a clean clone of commit 708dcf2 (`signoff run signoff/orrfoldsense.toml`) unless a line names another run; `signoff sim` runs name their bench and corner. The locked corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C), slow_hot (ss, 1.62 V, 100 C, high R and C) and fast_cold (ff, 1.98 V, -20 C, low R and C); core_dc runs 20 fixed mismatch seeds at typical. The encoder runs as RTL in `d_cosim`, so no figure counts its supply current. A row marked unmet is listed in `signoff/pending` with its reason. The crossed corners, run once outside CI, are in [doc/crossed_corners.md](doc/crossed_corners.md).

After a change of SPEED the bias settles slowly, because the common-mode source gates and NBT carry tens of picofarads. One transient at typical (schematic, an earlier `mode_current` deck run with `signoff sim`, before It was raised to 90 uA) read 2.26 mA 0.64 us to 0.96 us after a change to slow mode and 1.43 mA 1.28 us to 1.6 us after it, against 1.10 mA settled: a time constant of about 0.5 us, so about 3 us to settle within 1 % by extrapolation, not by a run. `mode_current` therefore simulates each mode from its own operating point.

### Rows of the specification

| Row | Figure (bench) | Limit | Typical | Worst of the corners | Source | Status |
|---|---|---|---|---|---|---|
| ramp_missing_codes | `ramp_fast.missing_codes` | at most 0 | 0 | 0 at every corner | extracted core | met |
| ramp_monotonic | `ramp_fast.nonmonotonic_steps` | at most 0 | 0 | 0 at every corner | extracted core | met |
| latency | `ramp_fast.latency_cycles` | at most 2 | 1.125 | 1.135 at slow_hot | extracted core | met |
| fast_power | `ramp_fast.power_mw` | at most 12 mW | 11.74 | typical only | extracted core | met |
| function_typical | `convert.code_error_max` | at most 1 | 1 | typical only | extracted core | met |
| function_corners | `convert.code_error_max` | at most 1 | 1 | 2 at slow_cold | extracted core | unmet |
| crossing_error | `core_dc.crossing_error_max_lsb` | at most 0.75 LSB | 0.5471 to 1.131 over 20 seeds | 12 of 20 above the limit | extracted core | unmet |
| correction_factor | `core_dc.correction_factor` | at least 1.2 | 1.221, mean of 20 seeds | 0.9639 to 1.675 a seed | extracted core | met |
| slow_missing_codes | `ramp_slow.missing_codes` | at most 0 | 0 | 0 at every corner | extracted core | met |
| slow_monotonic | `ramp_slow.nonmonotonic_steps` | at most 0 | 0 | 0 at every corner | extracted core | met |
| slow_current_ratio | `mode_current.current_ratio` | at most 0.40 | 0.2578 | 0.2598 at slow_hot | extracted core | met |
| th_settling | `th_settle.tau_ns` | at most 0.5 ns | 0.3497 | 0.4397 at slow_cold | schematic track-and-hold, extracted core load | met |
| stretch_150_missing_codes | `ramp_150.missing_codes` | at most 0 (stretch) | 0 | typical only | extracted core | met |
| stretch_150_monotonic | `ramp_150.nonmonotonic_steps` | at most 0 (stretch) | 0 | typical only | extracted core | met |
| stretch_correction_factor | `core_dc.correction_factor` | at least 1.4 (stretch) | 1.221, mean of 20 seeds | 0.9639 to 1.675 a seed | extracted core | unmet |
| model_sndr, model_matches, model_difference | the real-number model | | | | | not built |
| encoder_failures, encoder_reset_unknowns, encoder_verilator_failures | `encoder_sim` | | | | | not built |
| encoder_setup_slack, encoder_hold_slack, encoder_route_violations | `encoder_flow` | | | | | not built |

Project rows:

| Row | Figure (bench) | Limit | Typical | Worst of the corners | Source | Status |
|---|---|---|---|---|---|---|
| step_memory | `step_memory.memory_lsb` | at most 0.25 LSB | 0.3426 | 1.508 at slow_hot | extracted core | unmet |
| core_nominal (signoff/core.toml) | `core_dc.crossing_error_max_lsb`, no mismatch | at most 0.07 LSB | 0.1019 | 0.1357 at slow_hot | extracted core | unmet |

Two figures outside the rows: fast-mode power is a row at typical only and reads 13.38 mW at fast_cold (1.98 V); in slow mode at slow_cold the latency marker is read only 3.03 cycles after its step (`ramp_slow.latency_cycles`, no row), the step memory of the quarter-current core.

### Every figure the benches print, at typical and at the worst corner

| Bench | Figures |
|---|---|
| convert, typical | code_error_max 1 |
| convert, fast_cold | code_error_max 1 |
| convert, slow_cold | code_error_max 2 |
| convert, slow_hot | code_error_max 1 |
| core_dc (20 seeds at typical, least / mean / greatest) | correction_factor 0.9639 / 1.221 / 1.675, crossing_error_max_lsb 0.5471 / 0.8116 / 1.131, crossing_error_rms_lsb 0.1863 / 0.3309 / 0.5254, output_cm_off_ua 11.64 / 12.77 / 13.97, output_cm_on_ua 19.33 / 21.22 / 23.13, slope_min_ua_per_lsb 2.262 / 2.32 / 2.363, sweep_hysteresis_max_lsb 0.01632 / 0.01674 / 0.01739, systematic_error_max_lsb 0.1059 / 0.2495 / 0.4706 |
| mode_current, typical | fast_current_ma 6.124, slow_current_ma 1.579, current_ratio 0.2578 |
| mode_current, fast_cold | fast_current_ma 6.327, slow_current_ma 1.639, current_ratio 0.259 |
| mode_current, slow_cold | fast_current_ma 5.549, slow_current_ma 1.418, current_ratio 0.2555 |
| mode_current, slow_hot | fast_current_ma 5.932, slow_current_ma 1.541, current_ratio 0.2598 |
| ramp_150, typical | power_mw 12.36, supply_mw 11.71, references_mw 0.6212, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.19 |
| ramp_fast, typical | power_mw 11.74, supply_mw 11.08, references_mw 0.6214, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.125 |
| ramp_fast, fast_cold | power_mw 13.38, supply_mw 12.61, references_mw 0.7344, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.12 |
| ramp_fast, slow_cold | power_mw 9.626, supply_mw 9.031, references_mw 0.5622, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.13 |
| ramp_fast, slow_hot | power_mw 10.22, supply_mw 9.654, references_mw 0.5304, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.135 |
| ramp_slow, typical | power_mw 3.557, supply_mw 2.899, references_mw 0.6216, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.035 |
| ramp_slow, fast_cold | power_mw 4.091, supply_mw 3.317, references_mw 0.7346, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.03 |
| ramp_slow, slow_cold | power_mw 2.938, supply_mw 2.343, references_mw 0.5624, missing_codes 0, nonmonotonic_steps 0, latency_cycles 3.03 |
| ramp_slow, slow_hot | power_mw 3.104, supply_mw 2.541, references_mw 0.5307, missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.035 |
| step_memory, typical | memory_lsb 0.3426, held_error_lsb 0.3179, worst_step_from_lsb 63.5, worst_step_to_lsb 22.6, worst_step_held_lsb 0.2007, settled_drift_lsb 0.0129, slope_min_ua_per_lsb 1.275 |
| step_memory, fast_cold | memory_lsb 0.1058, held_error_lsb 0.13, worst_step_from_lsb 0.5, worst_step_to_lsb 40.4, worst_step_held_lsb -0.0474, settled_drift_lsb 0.0039, slope_min_ua_per_lsb 2.166 |
| step_memory, slow_cold | memory_lsb 1.395, held_error_lsb 0.3138, worst_step_from_lsb 63.5, worst_step_to_lsb 22.6, worst_step_held_lsb 0.1918, settled_drift_lsb 0.0682, slope_min_ua_per_lsb 1.316 |
| step_memory, slow_hot | memory_lsb 1.508, held_error_lsb 0.4579, worst_step_from_lsb 63.5, worst_step_to_lsb 22.6, worst_step_held_lsb 0.1596, settled_drift_lsb 0.0079, slope_min_ua_per_lsb 0.5609 |
| th_settle, typical | tau_ns 0.3497 |
| th_settle, fast_cold | tau_ns 0.3032 |
| th_settle, slow_cold | tau_ns 0.4397 |
| th_settle, slow_hot | tau_ns 0.4236 |

### CPU time of each bench

Each run prints its own CPU seconds (`cpu_s`, read from /proc by `benches/cpu_time.py`); each run is one single-threaded ngspice process.

| Bench | Runs | CPU minutes, all runs | Longest run, minutes |
|---|---|---|---|
| convert | 4 | 33.2 | 8.9 |
| core_dc | 20 | 11.0 | 0.6 |
| mode_current | 4 | 19.4 | 5.3 |
| ramp_150 | 1 | 14.1 | 14.1 |
| ramp_fast | 4 | 67.6 | 18.1 |
| ramp_slow | 4 | 82.4 | 22.1 |
| step_memory | 4 | 21.7 | 6.2 |
| th_settle | 4 | 2.1 | 0.6 |
| core_dc (signoff/core.toml) | 4 | 7.7 | 2.1 |
| all benches above | | 259 | |

The whole `.ci/run` on a clean clone of 708dcf2 took 2578 s (43 minutes) on 8 cores and exited 0: build and `make test` about 1 minute, `signoff run signoff/core.toml` 201 s (SIGNOFF OPEN, core_nominal pending), `signoff run signoff/orrfoldsense.toml` 2309 s (SIGNOFF OPEN, 10 of 22 rows met and every other one in `signoff/pending`). The planted faults rerun th_settle at four corners and LVS, which the table does not count. Later commits change only this file, `doc/` and the reasons in `signoff/pending`.

## Layout of the core

`layout/core.tcl` draws the core (the four folders, the network and the decoupling arrays on NBT and PCAS) in Magic from the kit's device generators and draws every wire itself. Each input pair is ABBA on shared diffusion with its source node in the middle of each half; the tails, the balance half tails and the common-mode sources are interdigitated; each network mirror is an array around its diode, with every branch's units dealt into four quarters mirrored about the diode halves and dummies at the array ends. `make layout` writes build/layout/core.gds (never committed) and `make layout-plot` the picture below; `make build` also extracts the core through `signoff extract signoff/core.toml core` (capacitance only) and joins the fingers that Magic extracts one by one again (`layout/merge_fingers.py`) into build/layout/core_merged.spice, which every bench of signoff/orrfoldsense.toml runs in place of the core's schematic. signoff/core.toml signs the core off alone: DRC, LVS, extraction and the row core_nominal. The drawn core measures about 0.30 mm2 (figure core.area_um2 of the CI run of `signoff run signoff/core.toml`, from the layout).

![Core layout](doc/core_layout.png)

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
| D0 to D5, UNDER, OVER | digital output | binary code and range flags, registered on the rising edge of CLK |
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
| `make plots` | runs model_sndr at typical and slow_hot and draws the model's DNL, INL and SNDR curves and the ramp of the last model_agree run into doc/ (outside CI) |
| `make encoder-flow` | places and routes the encoder and prints its slack and routing violations |
| `make speed-change` | converts a static input through a change of SPEED each way at typical and prints the settling times (outside CI, about 50 CPU minutes) |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what is missing, builds from source, runs `make test` and `signoff run` on every configuration, and prints `signoff/pending` |

A figure that is not met yet, and every part of the specification that is not built yet, is listed in `signoff/pending` with its reason. `doc/design_review.rst` holds the review of the plan and the test or run that covers each finding, `doc/failures.md` the design failures met so far, `doc/attempts/` the recorded attempts on each missed row, `doc/budget.md` with `doc/budget_table.md` the mismatch budget, and `doc/crossed_corners.md` the runs at the crossed corners.
