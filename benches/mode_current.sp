* Supply current in fast and slow mode
* Thirty cycles at 100 MS/s, then SPEED falls and the clock slows to 25 MS/s for twelve cycles,
* while the input ramps slowly over the span.

* clock: a burst of 30 fast cycles, then the slow clock in series
Vclk_fast clk_src clk_mid PULSE(0 {vdd} 5n 50p 50p {5n-50p} 10n 30)
Vclk_slow clk_mid 0 PULSE(0 {vdd} 320n 50p 50p {20n-50p} 40n)
Vspeed speed 0 PWL(0 {vdd} 305n {vdd} 305.1n 0)
Vin vin_src 0 PWL(0 0.8 800n 1.3)

.include benches/fixture.inc
.include cells/adc.spice

.control
save v(vdd) i(vvdd)
tran 50p 800n

* average over whole cycles once each mode has settled
meas tran fast_a avg i(vvdd) from=105n to=305n
meas tran slow_a avg i(vvdd) from=440n to=800n
let fast_current_ma = -1000 * fast_a
let slow_current_ma = -1000 * slow_a
let current_ratio = slow_a / fast_a
echo "fast_current_ma = $&fast_current_ma"
echo "slow_current_ma = $&slow_current_ma"
echo "current_ratio = $&current_ratio"
.endc
.end
