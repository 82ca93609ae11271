Track-and-hold settling into the converter input load

* supplies, references and bias current
Vvdd vdd 0 {vdd}
Vvreft vreft_src 0 1.55
Rreft vreft_src vreft 10
Vvrefb vrefb_src 0 0.55
Rrefb vrefb_src vrefb 10
Viref iref_src 0 {vdd}
Iiref iref_src iref 20u
Vspeed speed 0 {vdd}
Vavg avg_en 0 {vdd}

* hold CLK low so the switch tracks from the operating point on
Vclk clk_src 0 0
Rclk clk_src clk 50
Xclock clk speed trk trkb eclk eq eqb boost feq feqb vdd 0 clockgen

* input steps ending at 0.8 V, 1.05 V and 1.3 V from both sides
Vsrc src 0 PWL(0 1.3 5n 1.3 5.08n 0.8 15n 0.8 15.08n 1.05 25n 1.05 25.08n 1.3
+ 35n 1.3 35.08n 1.05 45n 1.05 45.08n 0.8)
Rsrc src vin 50

* switch current sense
Vsense vin vin_th 0
Xth vin_th vh trk trkb vdd 0 th

* next stage: ladder, bias, core and coarse pairs
* The output sinks return straight to VDD in place of the comparators.
Xladder vrefb
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vreft 0 ladder
Xbias iref speed avg_en nbt picc piccc pcm pcas vcl vdd 0 bias
Xcore vh vrefb
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ avg_en feq feqb nbt pcm pcas
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 core
Xcoarse1 vh t12 nbt vdd vdd vdd 0 coarse_pair
Xcoarse2 vh t16 nbt vdd vdd vdd 0 coarse_pair
Xcoarse3 vh t20 nbt vdd vdd vdd 0 coarse_pair

.control
save v(src) v(vin_th) v(vh) i(vsense)
tran 5p 55n 0 10p

* write the waveform for th_settle_post.py
linearize v(src) v(vin_th) v(vh) i(vsense)
set wr_singlescale
set wr_vecnames
wrdata th_settle.txt v(src) v(vin_th) v(vh) i(vsense)
.endc

.include benches/cpu_time.inc
.end
