# Orrfoldsense datasheet

Orrfoldsense is a 6-bit folding-interpolating analog-to-digital converter for SKY130 (sky130A). It converts a processor's core rail between 0.8 V and 1.3 V at 100 MS/s and delivers each code about 1.6 clock cycles after its sampling edge, half a cycle before the rising edge that reads it, so that a droop controller can stretch the clock before timing fails. A 25 MS/s mode at about a quarter of the supply current serves DVFS telemetry. The converter takes its references from the ladder pins and its bias from a 20 uA current, and its only logic is the output encoder.

Every figure below names the run that made it and says whether it comes from the transistors with the drawn and extracted core (every other block as its schematic), from the schematic alone, or from the real-number model. Unless a line names another run, the run is `signoff run signoff/orrfoldsense.toml` of the CI run given in the README (section Results).

## Pins

| Pin | Type | Function |
|---|---|---|
| VIN | analog input | input, 0.8 V to 1.3 V for the 64 codes |
| VREFT, VREFB | analog input | ladder ends, 1.55 V and 0.55 V, from a low-impedance reference |
| IREF | analog input | 20 uA bias current into the pin |
| CLK | digital input | sample clock, 50 % duty; the rising edge samples |
| SPEED | digital input | 1 for 100 MS/s, 0 for 25 MS/s at a quarter of the bias current |
| AVG_EN | digital input | 1 in normal operation; 0 turns the averaging branches off, for characterization only |
| RST_N | digital input | encoder reset, active low |
| D0 to D5 | digital output | binary code, registered on the falling edge of CLK |
| UNDER, OVER | digital output | input below 0.8 V or above 1.3 V (the code then reads 0 or 63), registered with the code |
| VDD, VSS | supply | 1.62 V to 1.98 V |

## Operating modes

| Mode | SPEED | Sample rate | VDD current, typical | Power, typical | Source |
|---|---|---|---|---|---|
| fast | 1 | 100 MS/s | 6.12 mA (`mode_current.fast_current_ma`) | 11.74 mW with references and IREF (`ramp_fast.power_mw`), 13.39 mW at fast_cold | extracted core |
| slow | 0 | 25 MS/s | 1.58 mA (`mode_current.slow_current_ma`), 0.258 of fast mode | 3.56 mW (`ramp_slow.power_mw`) | extracted core |

In slow mode every bias current is a quarter of its fast-mode value and the comparators' boost delay is about 1.9 ns longer; the ratio of the supply currents is 0.256 to 0.260 over the four corners (`mode_current.current_ratio`, limit 0.40). The model covers the fast mode only.

The bias lines carry tens of picofarads, so a change of SPEED takes time to settle. One transient at typical with the extracted core, run on the circuit before the comparators' common-mode floor and not repeated since (`make speed-change`, a static input at the centre of code 37, which reads 38 in both modes once settled) measured the following from the SPEED edge.

| Change | Supply current within 2 % of its final value | Codes within one code of the input |
|---|---|---|
| fast to slow | 3.18 us | from the first sample |
| slow to fast | 2.01 us | after 1.25 us; the code reads 48 to 52 for 122 samples before |

Codes are therefore not valid for about 1.3 us after SPEED rises, and the current settles within about 3.2 us either way.

After VDD and IREF come up, the bias lines charge from zero as after a change of SPEED, and until they settle the code is wrong for some microseconds. The power-up time is not characterized.

## Input range

The code is k for 0.8 V + k LSB <= VIN < 0.8 V + (k + 1) LSB, with 1 LSB = 7.8125 mV. Below 0.8 V the code reads 0 with UNDER high, and above 1.3 V it reads 63 with OVER high. Outside the span the three coarse comparators cannot tell a fold apart, so an input more than a few LSB outside aliases to an in-range code with no flag. At typical (`range_test` of the CI run, and single transistor runs with the extracted core, which except the 0.50 V run after 1.40 V were made before the comparators' common-mode floor) the flags hold from about 0.745 V to 1.35 V: 0.74 V and 0.745 V read 0 with UNDER, 1.35 V reads 63 with OVER, while 1.355 V and 1.36 V read 40 and 0.70 V reads 19. Beyond the span the network outputs can also sink more than the comparators' sources give, so the fine comparators may keep the previous code for several samples (0.50 V reads 0 with UNDER after a low input, and after 1.40 V it reads 15 for four samples, then 7 and 5, and 0 with UNDER from the seventh). Keep the input within 0.745 V to 1.35 V; the corners were not run for this range.

## Timing

The rising edge of CLK puts the track-and-hold into hold. The core settles while CLK is high, and the comparators decide on the falling edge. The encoder registers their word on the falling edge one cycle later, the strobe of the next sample, because the comparator word holds from about 2 ns after one strobe until the boost latch fires after the next, and the encoder's logic needs more than the 3 ns that a register on the rising edge would leave it. DOUT, UNDER and OVER for the sample taken at edge n therefore change about 1.6 cycles after edge n and hold for one cycle, so a receiver clocked on the rising edge of CLK reads them at edge n + 2 with about half a period of setup time. The latency markers of `ramp_fast` read 1.625 cycles at typical and at most 1.635 cycles over the four corners, and those of `ramp_slow` at 25 MS/s read 1.53 cycles at every corner (limit 2 in both modes, extracted core).

## Performance

Limits are those of the specification; a row that is unmet is listed in the project's `signoff/pending` with its reason and its recorded attempts.

| Figure | Limit | Typical | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Missing codes, 128-sample ramp at 100 MS/s | 0 | 0 | 0 at every corner | extracted core | met |
| Code decreases on the ramp at 100 MS/s | 0 | 0 | 0 at every corner | extracted core | met |
| Latency, sampling edge to valid word, 100 MS/s | at most 2 cycles | 1.625 cycles | 1.635 at slow_cold and slow_hot | extracted core | met |
| Latency, sampling edge to valid word, 25 MS/s | at most 2 cycles (project) | 1.53 cycles | 1.53 at every corner | extracted core | met |
| Power in fast mode, with references and IREF | at most 12 mW at typical | 11.74 mW | 13.39 mW at fast_cold (no limit there) | extracted core | met |
| Largest code error for static inputs | at most 1 code | 1 | 2 at slow_cold | extracted core | met at typical, unmet at slow_cold |
| Worst untrimmed crossing error, 20 seeds | at most 0.75 LSB | 0.46 to 1.01 LSB a seed | typical only | extracted core | unmet |
| Correction factor of the averaging, mean of 20 seeds | at least 1.2 | 1.174 (1.221 on the extracted core) | typical only | schematic core (`signoff run signoff/schematic.toml`) | unmet |
| Missing codes and code decreases at 25 MS/s | 0 | 0 | 0 at every corner | extracted core | met |
| Supply current at 25 MS/s over 100 MS/s | at most 0.40 | 0.258 | 0.260 at fast_cold | extracted core | met |
| Track-and-hold settling time constant | at most 0.5 ns | 0.350 ns | 0.440 ns at slow_cold | schematic track-and-hold into the extracted core | met |
| SNDR, 23 MHz at -0.5 dBFS, 100 MS/s, seeds 1 to 5 | at least 32 dB | 29.4 to 32.8 dB | 26.5 dB at slow_hot | model with mismatch | unmet |
| Model codes equal to the transistors' on the ramp | at least 124 of 128 | 108 | typical only | model against the extracted core | unmet |
| Largest code difference of the model on the ramp | at most 1 | 1 | typical only | model against the extracted core | met |
| Encoder bench failures, reset unknowns, Verilator failures | 0 | 0, 0, 0 | one run | RTL | met |
| Encoder setup slack at 100 MHz, 5 % derate | at least 0 ns | 2.58 ns | slow library corner | routed encoder | met |
| Encoder hold slack, routing violations | at least 0 ns, 0 | 0.43 ns, 0 | fast library corner | routed encoder | met |
| First conversion after a full-scale step against a settled one | at most 0.25 LSB (project) | 0.35 LSB | 1.01 LSB at slow_hot, no value at fast_cold | extracted core | unmet |
| Largest code error for static inputs at ss, 1.98 V, -20 C | at most 1 code (project) | | 1 | extracted core (`signoff run signoff/crossed.toml`) | met |
| Worst crossing error of the core with no mismatch | at most 0.07 LSB (project) | 0.066 LSB | 0.100 LSB at slow_hot | extracted core | unmet |
| Samples at 0.70 V, 0.50 V and 1.40 V that miss the clamp and flag | 0 (project) | 6 of 9 | typical only | extracted core | unmet |
| Ramp at 150 MS/s, missing codes and decreases (stretch) | 0 | 0, 0 | typical only | extracted core | met |

The supply and temperature ranges allow corners beyond the four of the table. At ss, 1.98 V and -20 C the converter reads within one code (row above), and five more crossings of process, supply, temperature and passives pass the block benches (schematic core, run outside CI, listed in the project's doc/crossed_corners.md).

The step error matters for fast inputs: a 23 MHz full-scale sine moves up to 46 LSB between samples, and at the slow corners the first sample after a full-scale step can read one or two codes toward the previous input. The model carries this as its memory term.

## Curves

The DNL and INL come from a histogram of a slow ramp through the model, with the parameters of the block runs at typical and mismatch seed 1 (`make plots`, whose block runs match the CI run's model_sndr for that seed): DNL -1.00 to +1.32 LSB and INL -1.18 to +0.96 LSB (end-point line), codes 1 to 62.

![DNL and INL from the model](model_linearity.png)

SNDR against input frequency from the model at typical and slow_hot, mismatch seed 1, at 100 MS/s and -0.5 dBFS with 4096 coherent samples (`make plots`): 30.3 dB to 30.9 dB at typical and 28.4 dB to 28.7 dB at slow_hot from 1 MHz to 49 MHz. At 23 MHz the two curves read 30.62 dB and 28.41 dB, as the CI run's model_sndr does for seed 1.

![SNDR against input frequency from the model](model_sndr.png)

Codes of the 128-sample ramp on the transistors with the extracted core at typical, with the model's codes for the same input (`model_agree` of the CI run, drawn by `make plots`).

![Transistor ramp](transistor_ramp.png)

The drawn core, four folders and the averaging-interpolation network (`make layout-plot`).

![Core layout](core_layout.png)

## Model

`model/orrfoldsense_model.sv` is a real-number SystemVerilog model of the converter around the encoder RTL, for the processor's own simulations under Icarus Verilog or Verilator. It takes `real vin` in volts, `clk` and `rst_n`, and returns `dout`, `under` and `over` with the converter's timing. The track-and-hold follows the input through its measured time constant, holds it at the measured aperture with the hold step and the memory of the previous sample, and each of the 19 comparators decides on the core's differential current as it integrates it, from the opening of its equalizer about 2 ns after the sampling edge to the boost after the strobe, linear about its nearest crossing, against its own offset. Every value comes from a parameter file that the block runs write (`model/params.py`); `benches/model_sndr.py` runs them at one corner and seed and leaves `orrfoldsense.params` in its run folder. Give the file with the parameter `PARAMETERS` or the plusarg `+orrfoldsense_params=FILE`. The model covers the 100 MS/s mode only.

| Parameter file line | Meaning | Block run |
|---|---|---|
| `crossing n place slope` | zero crossing of fine output n against the held voltage (V), and slope (A/V), of its differential current averaged over the comparators' integration window | clocked sweep (clock generator, track-and-hold, ladder, bias, core and coarse pairs, 1.5 LSB an edge) |
| `coarse c place slope` | crossing of coarse pair c, averaged in the same way | clocked sweep |
| `offset k current` | differential input current at which comparator k flips (A) | comparator staircase, coarse then fine about each offset |
| `delay k d tau current` | decision delay d at the reference current beyond the offset and its regeneration time constant tau (ns) | comparator staircase |
| `polarity` | output polarity of the comparators | comparator staircase |
| `track volts tau` | tracking time constant against input (ns) | track-and-hold settling into its real load |
| `hold_step volts step` | held minus tracked voltage at the strobe (V) | clocked sweep |
| `memory`, `aperture`, `track_start` | held error per volt of the step from the previous sample; hold and track instants after the clock edges (ns) | steps after the clocked sweep |
