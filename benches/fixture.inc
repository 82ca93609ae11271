* Converter test fixture
* The deck drives vin_src, clk_src and speed.

* supplies and references
Vvdd vdd 0 {vdd}
Vvreft vreft_src 0 1.55
Rreft vreft_src vreft 10
Vvrefb vrefb_src 0 0.55
Rrefb vrefb_src vrefb 10
Viref iref_src 0 {vdd}
Iiref iref_src iref 20u

* input source impedance
Rin vin_src vin 50

* clock, mode and reset
Rclk clk_src clk 50
Vavg avg_en 0 {vdd}
Vrst rst_n 0 PWL(0 0 {2*period} 0 {2*period+50p} {vdd})

xadc vin vreft vrefb iref clk speed avg_en rst_n d0 d1 d2 d3 d4 d5 under over vdd 0 adc

* output loads
Cd0 d0 0 20f
Cd1 d1 0 20f
Cd2 d2 0 20f
Cd3 d3 0 20f
Cd4 d4 0 20f
Cd5 d5 0 20f
Cunder under 0 20f
Cover over 0 20f
