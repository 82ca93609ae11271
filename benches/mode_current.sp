* Supply current in fast and slow mode
* Each mode is simulated from its own operating point, with alterparam and reset between the two
* transients, because the bias takes microseconds to follow a SPEED change (the common-mode
* source gates and NBT carry tens of picofarads). The deck drives the analog part of the
* converter alone: the co-simulated encoder cannot be restarted by reset, and no bench counts its
* supply current. The comparator outputs carry the wire loads of adc_analog.

.param period=10e-9 speed=1
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Vspeed speed 0 {vdd*speed}
Vin vin_src 0 PWL(0 0.8 {40*period} 1.3)

* supplies, references and bias current, as in the converter fixture
Vvdd vdd 0 {vdd}
Vvreft vreft_src 0 1.55
Rreft vreft_src vreft 10
Vvrefb vrefb_src 0 0.55
Rrefb vrefb_src vrefb 10
Viref iref_src 0 {vdd}
Iiref iref_src iref 20u
Rin vin_src vin 50
Rclk clk_src clk 50
Vavg avg_en 0 {vdd}

xanalog vin vreft vrefb iref clk speed avg_en
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ coarse0 coarse1 coarse2 eclk vdd 0 adc_analog

.include cells/adc.spice

.control
save v(vdd) i(vvdd)

* fast mode, average over cycles 10 to 30
* The step limit defaults to tstep, which would force a hundred points a cycle.
tran 100p 305n 0 0.5n
meas tran fast_a avg i(vvdd) from=105n to=305n
let fast_current_ma = -1000 * fast_a
echo "fast_current_ma = $&fast_current_ma"
* kept as a variable, because the next transient makes a new plot
set fast_average = $&fast_a

* slow mode, average over cycles 4 to 12
alterparam period=40e-9
alterparam speed=0
reset
tran 400p 500n 0 2n
meas tran slow_a avg i(vvdd) from=180n to=500n
let slow_current_ma = -1000 * slow_a
let current_ratio = slow_a / $fast_average
echo "slow_current_ma = $&slow_current_ma"
echo "current_ratio = $&current_ratio"
.endc

.include benches/cpu_time.inc
.end
