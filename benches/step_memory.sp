First conversion after a full-scale step
.param period=10e-9

* supplies and references
Vvdd vdd 0 {vdd}
Vvreft vreft_src 0 1.55
Rreft vreft_src vreft 10
Vvrefb vrefb_src 0 0.55
Rrefb vrefb_src vrefb 10
Viref iref_src 0 {vdd}
Iiref iref_src iref 20u

* clock and modes
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Rclk clk_src clk 50
Vspeed speed 0 {vdd}
Vavg avg_en 0 {vdd}

* input steps
* Edge n samples at (n + 0.5) periods, and its level is set 0.1 period after edge n - 1,
* in hold. Levels are in LSB above 0.8 V and repeat in four groups of eleven edges, one group
* a target: the bottom end (0.5) twice, the target, the top end (63.5) twice, the target four
* times and a level about 1 LSB across the nearest crossing twice for the slope.
Vin vin_src 0 PWL(0 0.80390625
+ {4.6*period} 0.80390625 {4.6*period+100p} 0.87265625
+ {5.6*period} 0.87265625 {5.6*period+100p} 1.29609375
+ {7.6*period} 1.29609375 {7.6*period+100p} 0.87265625
+ {11.6*period} 0.87265625 {11.6*period+100p} 0.86484375
+ {13.6*period} 0.86484375 {13.6*period+100p} 0.80390625
+ {15.6*period} 0.80390625 {15.6*period+100p} 0.97656250
+ {16.6*period} 0.97656250 {16.6*period+100p} 1.29609375
+ {18.6*period} 1.29609375 {18.6*period+100p} 0.97656250
+ {22.6*period} 0.97656250 {22.6*period+100p} 0.98437500
+ {24.6*period} 0.98437500 {24.6*period+100p} 0.80390625
+ {26.6*period} 0.80390625 {26.6*period+100p} 1.11562500
+ {27.6*period} 1.11562500 {27.6*period+100p} 1.29609375
+ {29.6*period} 1.29609375 {29.6*period+100p} 1.11562500
+ {33.6*period} 1.11562500 {33.6*period+100p} 1.10781250
+ {35.6*period} 1.10781250 {35.6*period+100p} 0.80390625
+ {37.6*period} 0.80390625 {37.6*period+100p} 1.21953125
+ {38.6*period} 1.21953125 {38.6*period+100p} 1.29609375
+ {40.6*period} 1.29609375 {40.6*period+100p} 1.21953125
+ {44.6*period} 1.21953125 {44.6*period+100p} 1.22734375)
Rin vin_src vin 50

* clocks and bias
Xclockgen clk speed trk trkb eclk eq eqb boost feq feqb vdd 0 clockgen
Xbias iref speed avg_en nbt picc piccc pcm pcas VCL vdd 0 bias

* track-and-hold
Xth vin vh trk trkb vdd 0 th

* reference ladder
Xladder vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vreft 0 ladder

* folders and network
Xcore vh vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 avg_en feq feqb nbt pcm pcas
+ o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n vdd 0 core

* coarse pairs at 16, 32 and 48 LSB
Xcoarse0 vh t12 nbt c0p c0n vdd 0 coarse_pair
Xcoarse1 vh t16 nbt c1p c1n vdd 0 coarse_pair
Xcoarse2 vh t20 nbt c2p c2n vdd 0 coarse_pair

* network output current probes, positive when the core sinks
VO0P p0p o0p 0
VO0N p0n o0n 0
VO1P p1p o1p 0
VO1N p1n o1n 0
VO2P p2p o2p 0
VO2N p2n o2n 0
VO3P p3p o3p 0
VO3N p3n o3n 0
VO4P p4p o4p 0
VO4N p4n o4n 0
VO5P p5p o5p 0
VO5N p5n o5n 0
VO6P p6p o6p 0
VO6N p6n o6n 0
VO7P p7p o7p 0
VO7N p7n o7n 0
VO8P p8p o8p 0
VO8N p8n o8n 0
VO9P p9p o9p 0
VO9N p9n o9n 0
VO10P p10p o10p 0
VO10N p10n o10n 0
VO11P p11p o11p 0
VO11N p11n o11n 0
VO12P p12p o12p 0
VO12N p12n o12n 0
VO13P p13p o13p 0
VO13N p13n o13n 0
VO14P p14p o14p 0
VO14N p14n o14n 0
VO15P p15p o15p 0
VO15N p15n o15n 0

* fine comparators
Xfine0 p0p p0n eq eqb boost picc VCL fine0 vdd 0 comparator
Xfine1 p1p p1n eq eqb boost picc VCL fine1 vdd 0 comparator
Xfine2 p2p p2n eq eqb boost picc VCL fine2 vdd 0 comparator
Xfine3 p3p p3n eq eqb boost picc VCL fine3 vdd 0 comparator
Xfine4 p4p p4n eq eqb boost picc VCL fine4 vdd 0 comparator
Xfine5 p5p p5n eq eqb boost picc VCL fine5 vdd 0 comparator
Xfine6 p6p p6n eq eqb boost picc VCL fine6 vdd 0 comparator
Xfine7 p7p p7n eq eqb boost picc VCL fine7 vdd 0 comparator
Xfine8 p8p p8n eq eqb boost picc VCL fine8 vdd 0 comparator
Xfine9 p9p p9n eq eqb boost picc VCL fine9 vdd 0 comparator
Xfine10 p10p p10n eq eqb boost picc VCL fine10 vdd 0 comparator
Xfine11 p11p p11n eq eqb boost picc VCL fine11 vdd 0 comparator
Xfine12 p12p p12n eq eqb boost picc VCL fine12 vdd 0 comparator
Xfine13 p13p p13n eq eqb boost picc VCL fine13 vdd 0 comparator
Xfine14 p14p p14n eq eqb boost picc VCL fine14 vdd 0 comparator
Xfine15 p15p p15n eq eqb boost picc VCL fine15 vdd 0 comparator

* coarse comparators
Xcoarse_cmp0 c0p c0n eq eqb boost piccc VCL coarse0 vdd 0 comparator
Xcoarse_cmp1 c1p c1n eq eqb boost piccc VCL coarse1 vdd 0 comparator
Xcoarse_cmp2 c2p c2n eq eqb boost piccc VCL coarse2 vdd 0 comparator

* comparator output and encoder clock loads, as in adc_analog
Cw_fine0 fine0 0 5f
Cw_fine1 fine1 0 5f
Cw_fine2 fine2 0 5f
Cw_fine3 fine3 0 5f
Cw_fine4 fine4 0 5f
Cw_fine5 fine5 0 5f
Cw_fine6 fine6 0 5f
Cw_fine7 fine7 0 5f
Cw_fine8 fine8 0 5f
Cw_fine9 fine9 0 5f
Cw_fine10 fine10 0 5f
Cw_fine11 fine11 0 5f
Cw_fine12 fine12 0 5f
Cw_fine13 fine13 0 5f
Cw_fine14 fine14 0 5f
Cw_fine15 fine15 0 5f
Cw_coarse0 coarse0 0 5f
Cw_coarse1 coarse1 0 5f
Cw_coarse2 coarse2 0 5f
Cw_eclk eclk 0 20f

.control
save v(clk) v(vh) i(VO9P) i(VO9N) i(VO7P) i(VO7N) i(VO8P) i(VO8N) i(VO6P) i(VO6N)
* The step limit defaults to tstep; a twentieth of the period keeps the edges resolved.
tran 100p 472n 0 0.5n

* write the strobe records for step_memory_post.py
let d9 = i(VO9P) - i(VO9N)
let d7 = i(VO7P) - i(VO7N)
let d8 = i(VO8P) - i(VO8N)
let d6 = i(VO6P) - i(VO6N)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step_memory.txt v(clk) v(vh) d9 d7 d8 d6

* write the sample schedule: role, edge, level in LSB, and the step origin or the slope target
echo "period 10e-9" > step_memory_setup.txt
echo "lsb 0.0078125" >> step_memory_setup.txt
echo "zero 0.8" >> step_memory_setup.txt
echo "step 5 9.3 0.5" >> step_memory_setup.txt
echo "step 8 9.3 63.5" >> step_memory_setup.txt
echo "settled 10 9.3" >> step_memory_setup.txt
echo "settled 11 9.3" >> step_memory_setup.txt
echo "slope 13 8.3 9.3" >> step_memory_setup.txt
echo "step 16 22.6 0.5" >> step_memory_setup.txt
echo "step 19 22.6 63.5" >> step_memory_setup.txt
echo "settled 21 22.6" >> step_memory_setup.txt
echo "settled 22 22.6" >> step_memory_setup.txt
echo "slope 24 23.6 22.6" >> step_memory_setup.txt
echo "step 27 40.4 0.5" >> step_memory_setup.txt
echo "step 30 40.4 63.5" >> step_memory_setup.txt
echo "settled 32 40.4" >> step_memory_setup.txt
echo "settled 33 40.4" >> step_memory_setup.txt
echo "slope 35 39.4 40.4" >> step_memory_setup.txt
echo "step 38 53.7 0.5" >> step_memory_setup.txt
echo "step 41 53.7 63.5" >> step_memory_setup.txt
echo "settled 43 53.7" >> step_memory_setup.txt
echo "settled 44 53.7" >> step_memory_setup.txt
echo "slope 46 54.7 53.7" >> step_memory_setup.txt
.endc

.include benches/cpu_time.inc
.end
