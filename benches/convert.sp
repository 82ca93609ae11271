* Static conversion at 100 MS/s
.param period=10e-9 speed=1
.control
set period = 10e-9
.endc
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Vspeed speed 0 {vdd*speed}
.include benches/fixture.inc
.include cells/adc.spice

* sixteen code centres, four samples each, from edge 20 on
Vin vin_src 0 PWL(0 0.819531
+ {23.6*period} 0.819531 {23.6*period+100p} 1.288281
+ {27.6*period} 1.288281 {27.6*period+100p} 0.850781
+ {31.6*period} 0.850781 {31.6*period+100p} 1.257031
+ {35.6*period} 1.257031 {35.6*period+100p} 0.882031
+ {39.6*period} 0.882031 {39.6*period+100p} 1.225781
+ {43.6*period} 1.225781 {43.6*period+100p} 0.913281
+ {47.6*period} 0.913281 {47.6*period+100p} 1.194531
+ {51.6*period} 1.194531 {51.6*period+100p} 0.944531
+ {55.6*period} 0.944531 {55.6*period+100p} 1.163281
+ {59.6*period} 1.163281 {59.6*period+100p} 0.975781
+ {63.6*period} 0.975781 {63.6*period+100p} 1.132031
+ {67.6*period} 1.132031 {67.6*period+100p} 1.007031
+ {71.6*period} 1.007031 {71.6*period+100p} 1.100781
+ {75.6*period} 1.100781 {75.6*period+100p} 1.038281
+ {79.6*period} 1.038281 {79.6*period+100p} 1.069531)

.control
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over) v(vdd)
let tstop = 86.5 * $period
let tstep = $period / 100
tran $&tstep $&tstop
.endc

.include benches/readout.inc

.control
echo "mode convert" >> setup.txt
echo "first_edge 20" >> setup.txt
echo "cycles_per_input 4" >> setup.txt
echo "read_latency_cycles 1.1" >> setup.txt
echo "expected 2 62 6 58 10 54 14 50 18 46 22 42 26 38 30 34" >> setup.txt
.endc

.include benches/cpu_time.inc
.end
