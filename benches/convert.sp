* Static conversion at 100 MS/s
.param period=10e-9 speed=1
.control
set period = 10e-9
.endc
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Vspeed speed 0 {vdd*speed}
.include benches/fixture.inc
.include cells/adc.spice

* sixteen code centres, four samples each, from edge 6 on, after six cycles to settle
Vin vin_src 0 PWL(0 0.819531
+ {9.6*period} 0.819531 {9.6*period+100p} 1.288281
+ {13.6*period} 1.288281 {13.6*period+100p} 0.850781
+ {17.6*period} 0.850781 {17.6*period+100p} 1.257031
+ {21.6*period} 1.257031 {21.6*period+100p} 0.882031
+ {25.6*period} 0.882031 {25.6*period+100p} 1.225781
+ {29.6*period} 1.225781 {29.6*period+100p} 0.913281
+ {33.6*period} 0.913281 {33.6*period+100p} 1.194531
+ {37.6*period} 1.194531 {37.6*period+100p} 0.944531
+ {41.6*period} 0.944531 {41.6*period+100p} 1.163281
+ {45.6*period} 1.163281 {45.6*period+100p} 0.975781
+ {49.6*period} 0.975781 {49.6*period+100p} 1.132031
+ {53.6*period} 1.132031 {53.6*period+100p} 1.007031
+ {57.6*period} 1.007031 {57.6*period+100p} 1.100781
+ {61.6*period} 1.100781 {61.6*period+100p} 1.038281
+ {65.6*period} 1.038281 {65.6*period+100p} 1.069531)

.control
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over) v(vdd)
let tstop = 72.5 * $period
let tstep = $period / 100
* The step limit defaults to tstep, which would force a hundred points a cycle.
let tmax = $period / 20
tran $&tstep $&tstop 0 $&tmax
.endc

.include benches/readout.inc

.control
echo "mode convert" >> setup.txt
echo "first_edge 6" >> setup.txt
echo "cycles_per_input 4" >> setup.txt
echo "read_latency_cycles 1.6" >> setup.txt
echo "expected 2 62 6 58 10 54 14 50 18 46 22 42 26 38 30 34" >> setup.txt
.endc

.include benches/cpu_time.inc
.end
