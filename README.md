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
| th | `cells/th.spice` | lvt transmission gate with trimmed dummies, 0.5 pF cap_mim_m3_1 hold capacitor |
| ladder | `cells/ladder.spice` | 32 res_high_po segments of 31.25 mV from 0.55 V to 1.55 V |
| core | `cells/core.spice` | four folders (`cells/folder.spice`) and the network (`cells/network.spice`) |
| coarse_pair | `cells/coarse_pair.spice` | lvt pair with folded cascode output at 16, 32 and 48 LSB |
| comparator | `cells/comparator.spice` | regenerative current comparator with ICC sources, equalizer, boost latch and SR latch |
| bias | `cells/bias.spice` | mirrors from IREF, SPEED selects full or quarter current, replicas for the common-mode sources and for the fine and coarse comparator ICC gates (the fine one follows AVG_EN) |
| clockgen | `cells/clockgen.spice` | track, equalize, boost and encoder clocks from CLK |
| encoder | `rtl/encoder.sv` | bubble correction, coarse-fine synchronization, one register stage |
| adc | `cells/adc.spice` | `adc_analog` wires the analog blocks; `adc` adds the encoder, which the testbenches run through `d_cosim` |

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated by `signoff run signoff/orrfoldsense.toml` in the CI run (`.ci/run` on a clean clone) of commit 75a21a4; later commits change only this text, `doc/` and the reasons in `signoff/pending`: the locked corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C), slow_hot (ss, 1.62 V, 100 C, high R and C) and fast_cold (ff, 1.98 V, -20 C, low R and C), and `core_dc` runs 20 fixed mismatch seeds at typical. The encoder runs as RTL in `d_cosim`, so no figure counts its supply current. A row marked unmet is listed in `signoff/pending` with its reason.

After a change of SPEED the bias settles slowly, because the common-mode source gates and NBT carry tens of picofarads. One transient at typical (schematic, an earlier `mode_current` deck run with `signoff sim`) read 2.26 mA 0.64 us to 0.96 us after a change to slow mode and 1.43 mA 1.28 us to 1.6 us after it, against 1.10 mA settled: a time constant of about 0.5 us, so about 3 us to settle within 1 % by extrapolation, not by a run. `mode_current` therefore simulates each mode from its own operating point.

### Rows of the specification

| Row | Figure (bench) | Limit | Typical | Worst of the corners | Status |
|---|---|---|---|---|---|
| ramp_missing_codes | `ramp_fast.missing_codes` | at most 0 | 0 | 0 at every corner | met |
| ramp_monotonic | `ramp_fast.nonmonotonic_steps` | at most 0 | 0 | 0 at every corner | met |
| latency | `ramp_fast.latency_cycles` | at most 2 | 1.125 | 1.135 at slow_hot | met |
| fast_power | `ramp_fast.power_mw` | at most 12 mW | 7.99 mW | typical only | met |
| function_typical | `convert.code_error_max` | at most 1 | 0 | typical only | met |
| function_corners | `convert.code_error_max` | at most 1 | 0 | 1 at slow_cold, slow_hot and fast_cold | met |
| crossing_error | `core_dc.crossing_error_max_lsb` | at most 0.75 LSB | 0.74 to 1.56 LSB over 20 seeds | 1.56 LSB, seed 1 | unmet |
| correction_factor | `core_dc.correction_factor` | at least 1.2 | 1.146, mean of 20 seeds | 0.88 to 1.54 a seed | unmet |
| slow_missing_codes | `ramp_slow.missing_codes` | at most 0 | 0 | 0 at every corner | met |
| slow_monotonic | `ramp_slow.nonmonotonic_steps` | at most 0 | 0 | 0 at every corner | met |
| slow_current_ratio | `mode_current.current_ratio` | at most 0.40 | 0.259 | 0.261 at slow_hot | met |
| th_settling | `th_settle.tau_ns` | at most 0.5 ns | 0.310 ns | 0.450 ns at slow_cold | met |
| stretch_150_missing_codes | `ramp_150.missing_codes` | at most 0 (stretch) | 0 | typical only | met |
| stretch_150_monotonic | `ramp_150.nonmonotonic_steps` | at most 0 (stretch) | 0 | typical only | met |
| stretch_correction_factor | `core_dc.correction_factor` | at least 1.4 (stretch) | 1.146 | | unmet |
| model_sndr, model_matches, model_difference | the real-number model | | | | not built |
| encoder_failures, encoder_reset_unknowns, encoder_verilator_failures | `encoder_sim` | | | | not built |
| encoder_setup_slack, encoder_hold_slack, encoder_route_violations | `encoder_flow` | | | | not built |

### Every figure the benches print at typical

| Bench | Figures at typical |
|---|---|
| ramp_fast (100 MS/s) | power_mw 7.988 (supply_mw 7.639, references_mw 0.313, IREF 0.036 mW), missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.125 (both marker steps) |
| ramp_slow (25 MS/s) | power_mw 2.335 (supply_mw 1.987, references_mw 0.313), missing_codes 0, nonmonotonic_steps 0, latency_cycles 1.035 |
| ramp_150 (150 MS/s, stretch) | power_mw 8.444 (supply_mw 8.096, references_mw 0.312), missing_codes 0, nonmonotonic_steps 0, latency_cycles 2.190 (the upward marker step reads one cycle late) |
| convert | code_error_max 0 (sixteen code centres, four samples each) |
| mode_current | fast_current_ma 4.243, slow_current_ma 1.100, current_ratio 0.259 |
| th_settle | tau_ns 0.310 (steps 1 to 5: 0.273, 0.310, 0.298, 0.293, 0.277 ns), ron_ohm 13.5 to 25.1 |
| core_dc (20 seeds, least / mean / greatest) | crossing_error_max_lsb 0.739 / 1.075 / 1.565, crossing_error_rms_lsb 0.321 / 0.440 / 0.705, systematic_error_max_lsb 0.200 / 0.365 / 0.925, correction_factor 0.876 / 1.146 / 1.537, slope_min_ua_per_lsb 1.668 / 1.708 / 1.766, output_cm_on_ua 14.19 / 15.65 / 16.96, output_cm_off_ua 8.50 / 9.37 / 10.14 |

### Run time of each bench

Wall minutes from the start of each run (its deck file) to its last file, summed over the runs of a bench. Every run is one single-threaded ngspice process and the run used 8 cores with at most 8 runs at once, so these should be near the CPU minutes; CPU time itself was not read.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| ramp_fast | 4 | 93 | 25 |
| ramp_slow | 4 | 114 | 31 |
| ramp_150 | 1 | 21 | 21 |
| convert | 4 | 50 | 14 |
| mode_current | 4 | 26 | 7 |
| th_settle | 4 | 3 | 1 |
| core_dc | 20 | 145 | 8 |

These are the times of the CI run on commit 75a21a4, whose `signoff run` took 66 minutes (3977 s) on 8 cores and ended SIGNOFF OPEN; the figures above are that run's. A second CI run, on commit 97ae12c (text changes only), gave the same figures in report.json, exited 0 and took 71 minutes (4267 s).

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
| Icarus Verilog 13 and Verilator 5 | the encoder and its tests |
| Python 3 with NumPy | post scripts and tests |
| sky130A under `$PDK_ROOT` | device models |

| Command | What it does |
|---|---|
| `make test` | builds the encoder, runs its self-checking testbench and the tests of every post script; this is the test command of CI |
| `make demo` | converts sixteen static inputs at the typical corner and prints the codes |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what is missing, builds from source, runs `make test` and `signoff run` on every configuration, and prints `signoff/pending` |

A figure that is not met yet, and every part of the specification that is not built yet, is listed in `signoff/pending` with its reason. `doc/design_review.rst` holds the review of the plan and the test or run that covers each finding, and `doc/failures.md` the design failures met so far.
