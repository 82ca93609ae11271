* Out-of-span inputs at 100 MS/s
.param period=10e-9 speed=1
.control
set period = 10e-9
.endc
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Vspeed speed 0 {vdd*speed}
.include benches/fixture.inc
.include cells/adc.spice

* three inputs beyond the span, seven cycles each from edge 1 on
* The first four samples of each input are not judged, because after the step from 0.50 V to
* 1.40 V the aliased code still moves for four samples.
Vin vin_src 0 PWL(0 0.70
+ {7.6*period} 0.70 {7.6*period+100p} 0.50
+ {14.6*period} 0.50 {14.6*period+100p} 1.40)

.control
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over) v(vdd)
let tstop = 24.5 * $period
let tstep = $period / 10
* The step limit defaults to tstep, which would force ten points a cycle.
let tmax = $period / 20
tran $&tstep $&tstop 0 $&tmax
.endc

.include benches/readout.inc

.control
echo "mode range" >> setup.txt
echo "first_edge 1" >> setup.txt
echo "cycles_per_input 7" >> setup.txt
echo "settle_cycles 4" >> setup.txt
echo "read_latency_cycles 1.6" >> setup.txt
echo "inputs_v 0.70 0.50 1.40" >> setup.txt
echo "expected_codes 0 0 63" >> setup.txt
echo "expected_under 1 1 0" >> setup.txt
echo "expected_over 0 0 1" >> setup.txt
.endc

.include benches/cpu_time.inc
.end
