* Settling after a change of SPEED
.param period=10e-9

* clocks of both modes
* The slow clock falls with the fast one, so both are low when the select changes 3.5 ns after a
* falling edge. The delay chains of the clock generator have settled by then, so the boost
* select does not glitch, and the change lands in the tracking phase.
Vfast fast 0 PULSE(0 {vdd} 5n 50p 50p {5n-50p} 10n)
Vslow slow 0 PULSE(0 {vdd} 140n 50p 50p {20n-50p} 40n)
Bclk clk_src 0 V = v(speed) > {vdd/2} ? v(fast) : v(slow)

* mode, 25 MS/s from 123.5 ns and 100 MS/s again from 4603.5 ns
* With the clock stopped the supply current came within 2 % about 3.2 us after the fall and 2.1 us
* after the rise, so each mode runs about 1.3 us longer than that, for the final value.
Vspeed speed 0 PWL(0 {vdd} 123.5n {vdd} 123.6n 0 4603.5n 0 4603.6n {vdd})

.include benches/fixture.inc
.include cells/adc.spice

* centre of code 37
Vin vin_src 0 1.09296875

.control
save v(clk) v(speed) i(vvdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over) v(vdd)
* The step limit holds both modes to the fast benches' 0.5 ns.
tran 1n 7610n 0 0.5n

let vdd_level = v(vdd)[0]
echo "vdd $&vdd_level" > setup.txt
echo "expected_code 37" >> setup.txt
echo "code_tolerance 1" >> setup.txt
echo "current_tolerance_pct 2" >> setup.txt
echo "final_window_ns 400" >> setup.txt
* The raw points are written, not a linearized copy, so the cycle averages keep every current spike.
set wr_vecnames
set wr_singlescale
wrdata wave.dat v(clk) v(speed) i(vvdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over)
.endc

.include benches/cpu_time.inc
.end
