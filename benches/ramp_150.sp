* Ramp at 150 MS/s
.param period=6.6667e-9 speed=1
.control
set period = 6.6667e-9
.endc
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Vspeed speed 0 {vdd*speed}
.include benches/fixture.inc
.include cells/adc.spice
.include benches/ramp.inc

.include benches/cpu_time.inc
.end
