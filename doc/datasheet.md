# Orrfoldsense datasheet

Orrfoldsense is a 6-bit folding-interpolating analog-to-digital converter for SKY130 (sky130A). It converts a processor's core rail between 0.8 V and 1.3 V at 100 MS/s and delivers each code about 1.1 clock cycles after its sampling edge, so that a droop controller can stretch the clock before timing fails. A 25 MS/s mode at about a quarter of the supply current serves DVFS telemetry. The converter takes its references from the ladder pins and its bias from a 20 uA current, and its only logic is the output encoder.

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
| D0 to D5 | digital output | binary code, registered on the rising edge of CLK |
| UNDER, OVER | digital output | input below 0.8 V or above 1.3 V (the code then reads 0 or 63), registered with the code |
| VDD, VSS | supply | 1.62 V to 1.98 V |

## Operating modes

MODES_TABLE

The bias lines carry tens of picofarads, so a change of SPEED takes time to settle. SPEED_SETTLING

## Input range

The code is k for 0.8 V + k LSB <= VIN < 0.8 V + (k + 1) LSB, with 1 LSB = 7.8125 mV. Below 0.8 V the code reads 0 with UNDER high, and above 1.3 V it reads 63 with OVER high. RANGE_TEXT

## Timing

The rising edge of CLK puts the track-and-hold into hold. The core settles while CLK is high, the comparators decide on the falling edge, and the encoder registers the word on the next rising edge. DOUT, UNDER and OVER for the sample taken at edge n are therefore valid from about 1.1 cycles after edge n until the next word replaces them. LATENCY_TEXT

## Performance

ROWS_TABLE

## Curves

The DNL and INL come from a histogram of a slow ramp through the model, with the parameters of the block runs at typical and mismatch seed 1 (`make plots`).

![DNL and INL from the model](model_linearity.png)

SNDR against input frequency from the model at typical and slow_hot, mismatch seed 1, at 100 MS/s and -0.5 dBFS with 4096 coherent samples (`make plots`).

![SNDR against input frequency from the model](model_sndr.png)

Codes of the 128-sample ramp on the transistors with the extracted core at typical, with the model's codes for the same input (`model_agree`, `make plots`).

![Transistor ramp](transistor_ramp.png)

The drawn core, four folders and the averaging-interpolation network (`make layout-plot`).

![Core layout](core_layout.png)

## Model

`model/orrfoldsense_model.sv` is a real-number SystemVerilog model of the converter around the encoder RTL, for the processor's own simulations under Icarus Verilog or Verilator. It takes `real vin` in volts, `clk` and `rst_n`, and returns `dout`, `under` and `over` with the converter's timing. The track-and-hold follows the input through its measured time constant, holds it at the measured aperture with the hold step and the memory of the previous sample, and each of the 19 comparators decides on the core's differential current at the strobe, linear about its nearest crossing, against its own offset. Every value comes from a parameter file that the block runs write (`model/params.py`); `benches/model_sndr.py` runs them at one corner and seed and leaves `orrfoldsense.params` in its run folder. Give the file with the parameter `PARAMETERS` or the plusarg `+orrfoldsense_params=FILE`. The model covers the 100 MS/s mode only.

| Parameter file line | Meaning | Block run |
|---|---|---|
| `crossing n place slope` | zero crossing of fine output n at the strobe against the held voltage (V), slope of its differential current there (A/V) | clocked sweep (clock generator, track-and-hold, ladder, bias, core and coarse pairs, 1.5 LSB an edge) |
| `coarse c place slope` | crossing of coarse pair c at the strobe | clocked sweep |
| `offset k current` | differential input current at which comparator k flips (A) | comparator staircase, coarse then fine about each offset |
| `delay k d tau current` | decision delay d at the reference current beyond the offset and its regeneration time constant tau (ns) | comparator staircase |
| `polarity` | output polarity of the comparators | comparator staircase |
| `track volts tau` | tracking time constant against input (ns) | track-and-hold settling into its real load |
| `hold_step volts step` | held minus tracked voltage at the strobe (V) | clocked sweep |
| `memory`, `aperture`, `track_start` | held error per volt of the step from the previous sample; hold and track instants after the clock edges (ns) | steps after the clocked sweep |
