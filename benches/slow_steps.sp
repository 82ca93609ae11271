* Downward steps at 25 MS/s
.param period=40e-9 speed=0
.control
set period = 40e-9
.endc
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Vspeed speed 0 {vdd*speed}
.include benches/fixture.inc
.include cells/adc.spice

* Code centres 56, 8, 56, 8, 60, 4, 63, 10, 50 and 14, three samples each from edge 6 on. Each
* downward step lands in the lower half of the span, where the network outputs sink the most.
Vin vin_src 0 PWL(0 1.241406
+ {5.6*period} 1.241406 {5.6*period+100p} 0.866406
+ {8.6*period} 0.866406 {8.6*period+100p} 1.241406
+ {11.6*period} 1.241406 {11.6*period+100p} 0.866406
+ {14.6*period} 0.866406 {14.6*period+100p} 1.272656
+ {17.6*period} 1.272656 {17.6*period+100p} 0.835156
+ {20.6*period} 0.835156 {20.6*period+100p} 1.296094
+ {23.6*period} 1.296094 {23.6*period+100p} 0.882031
+ {26.6*period} 0.882031 {26.6*period+100p} 1.194531
+ {29.6*period} 1.194531 {29.6*period+100p} 0.913281)

.control
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over) v(vdd)
let tstop = 35.5 * $period
let tstep = $period / 100
* The step limit defaults to tstep, which would force a hundred points a cycle.
let tmax = $period / 20
tran $&tstep $&tstop 0 $&tmax
.endc

.include benches/readout.inc

.control
echo "mode convert" >> setup.txt
echo "first_edge 6" >> setup.txt
echo "cycles_per_input 3" >> setup.txt
echo "read_latency_cycles 1.6" >> setup.txt
echo "expected 8 56 8 60 4 63 10 50 14" >> setup.txt
.endc

.include benches/cpu_time.inc
.end
