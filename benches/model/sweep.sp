Model block run: clocked core sweep and steps

* supplies, references and bias current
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

* Levels in LSB above 0.8 V; edge n samples at (n + 0.5) periods and its level is set 0.1 period
* after edge n - 1, in hold. After three edges that settle the bias, the levels climb 1.5 LSB an
* edge through the span, one edge each, then step both ways over most of the span, two edges each.
Vin vin_src 0 PWL(0 0.77265625
+ {2.6*period} 0.77265625 {2.6*period+100p} 0.78437500
+ {3.6*period} 0.78437500 {3.6*period+100p} 0.79609375
+ {4.6*period} 0.79609375 {4.6*period+100p} 0.80781250
+ {5.6*period} 0.80781250 {5.6*period+100p} 0.81953125
+ {6.6*period} 0.81953125 {6.6*period+100p} 0.83125000
+ {7.6*period} 0.83125000 {7.6*period+100p} 0.84296875
+ {8.6*period} 0.84296875 {8.6*period+100p} 0.85468750
+ {9.6*period} 0.85468750 {9.6*period+100p} 0.86640625
+ {10.6*period} 0.86640625 {10.6*period+100p} 0.87812500
+ {11.6*period} 0.87812500 {11.6*period+100p} 0.88984375
+ {12.6*period} 0.88984375 {12.6*period+100p} 0.90156250
+ {13.6*period} 0.90156250 {13.6*period+100p} 0.91328125
+ {14.6*period} 0.91328125 {14.6*period+100p} 0.92500000
+ {15.6*period} 0.92500000 {15.6*period+100p} 0.93671875
+ {16.6*period} 0.93671875 {16.6*period+100p} 0.94843750
+ {17.6*period} 0.94843750 {17.6*period+100p} 0.96015625
+ {18.6*period} 0.96015625 {18.6*period+100p} 0.97187500
+ {19.6*period} 0.97187500 {19.6*period+100p} 0.98359375
+ {20.6*period} 0.98359375 {20.6*period+100p} 0.99531250
+ {21.6*period} 0.99531250 {21.6*period+100p} 1.00703125
+ {22.6*period} 1.00703125 {22.6*period+100p} 1.01875000
+ {23.6*period} 1.01875000 {23.6*period+100p} 1.03046875
+ {24.6*period} 1.03046875 {24.6*period+100p} 1.04218750
+ {25.6*period} 1.04218750 {25.6*period+100p} 1.05390625
+ {26.6*period} 1.05390625 {26.6*period+100p} 1.06562500
+ {27.6*period} 1.06562500 {27.6*period+100p} 1.07734375
+ {28.6*period} 1.07734375 {28.6*period+100p} 1.08906250
+ {29.6*period} 1.08906250 {29.6*period+100p} 1.10078125
+ {30.6*period} 1.10078125 {30.6*period+100p} 1.11250000
+ {31.6*period} 1.11250000 {31.6*period+100p} 1.12421875
+ {32.6*period} 1.12421875 {32.6*period+100p} 1.13593750
+ {33.6*period} 1.13593750 {33.6*period+100p} 1.14765625
+ {34.6*period} 1.14765625 {34.6*period+100p} 1.15937500
+ {35.6*period} 1.15937500 {35.6*period+100p} 1.17109375
+ {36.6*period} 1.17109375 {36.6*period+100p} 1.18281250
+ {37.6*period} 1.18281250 {37.6*period+100p} 1.19453125
+ {38.6*period} 1.19453125 {38.6*period+100p} 1.20625000
+ {39.6*period} 1.20625000 {39.6*period+100p} 1.21796875
+ {40.6*period} 1.21796875 {40.6*period+100p} 1.22968750
+ {41.6*period} 1.22968750 {41.6*period+100p} 1.24140625
+ {42.6*period} 1.24140625 {42.6*period+100p} 1.25312500
+ {43.6*period} 1.25312500 {43.6*period+100p} 1.26484375
+ {44.6*period} 1.26484375 {44.6*period+100p} 1.27656250
+ {45.6*period} 1.27656250 {45.6*period+100p} 1.28828125
+ {46.6*period} 1.28828125 {46.6*period+100p} 1.30000000
+ {47.6*period} 1.30000000 {47.6*period+100p} 1.31171875
+ {48.6*period} 1.31171875 {48.6*period+100p} 1.32343750
+ {49.6*period} 1.32343750 {49.6*period+100p} 0.80390625
+ {51.6*period} 0.80390625 {51.6*period+100p} 1.29609375
+ {53.6*period} 1.29609375 {53.6*period+100p} 0.86484375
+ {55.6*period} 0.86484375 {55.6*period+100p} 1.24218750
+ {57.6*period} 1.24218750 {57.6*period+100p} 0.92734375
+ {59.6*period} 0.92734375 {59.6*period+100p} 1.11718750)
Rin vin_src vin 50

* clocks and bias
Xclockgen clk speed trk trkb eclk cmp_eq eqb boost feq feqb vdd 0 clockgen
Xbias iref speed avg_en nbt picc piccc pcm pcas VCL vdd 0 bias

* track-and-hold, ladder, core and coarse pairs
Xth vin vh trk trkb vdd 0 th
Xladder vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vreft 0 ladder
Xcore vh vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 avg_en feq feqb nbt pcm pcas
+ O0P O0N O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N O6P O6N O7P O7N O8P O8N O9P O9N O10P O10N O11P O11N O12P O12N O13P O13N O14P O14N O15P O15N vdd 0 core
Xcoarse0 vh t12 nbt c0p c0n vdd 0 coarse_pair
Xcoarse1 vh t16 nbt c1p c1n vdd 0 coarse_pair
Xcoarse2 vh t20 nbt c2p c2n vdd 0 coarse_pair
VQ0P cmp c0p 0
VQ0N cmp c0n 0
VQ1P cmp c1p 0
VQ1N cmp c1n 0
VQ2P cmp c2p 0
VQ2N cmp c2n 0

* The network outputs return to a source at the comparators' equalized input level, which the core
* run measures; the probes read the currents that the core sinks.
Vcmp cmp 0 {vcmp}
VO0P cmp O0P 0
VO0N cmp O0N 0
VO1P cmp O1P 0
VO1N cmp O1N 0
VO2P cmp O2P 0
VO2N cmp O2N 0
VO3P cmp O3P 0
VO3N cmp O3N 0
VO4P cmp O4P 0
VO4N cmp O4N 0
VO5P cmp O5P 0
VO5N cmp O5N 0
VO6P cmp O6P 0
VO6N cmp O6N 0
VO7P cmp O7P 0
VO7N cmp O7N 0
VO8P cmp O8P 0
VO8N cmp O8N 0
VO9P cmp O9P 0
VO9N cmp O9N 0
VO10P cmp O10P 0
VO10N cmp O10N 0
VO11P cmp O11P 0
VO11N cmp O11N 0
VO12P cmp O12P 0
VO12N cmp O12N 0
VO13P cmp O13P 0
VO13N cmp O13N 0
VO14P cmp O14P 0
VO14N cmp O14N 0
VO15P cmp O15P 0
VO15N cmp O15N 0

.control
save v(clk) v(trk) v(cmp_eq) v(boost) v(vh) v(vin) i(VQ0P) i(VQ0N) i(VQ1P) i(VQ1N) i(VQ2P) i(VQ2N) i(VO0P) i(VO0N) i(VO1P) i(VO1N) i(VO2P) i(VO2N) i(VO3P) i(VO3N) i(VO4P) i(VO4N) i(VO5P) i(VO5N) i(VO6P) i(VO6N) i(VO7P) i(VO7N) i(VO8P) i(VO8N) i(VO9P) i(VO9N) i(VO10P) i(VO10N) i(VO11P) i(VO11N) i(VO12P) i(VO12N) i(VO13P) i(VO13N) i(VO14P) i(VO14N) i(VO15P) i(VO15N)
let tstop = 62 * period + 0.2 * period
let tmax = period / 20
tran 10p $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize v(clk) v(trk) v(cmp_eq) v(boost) v(vh) v(vin) i(VQ0P) i(VQ0N) i(VQ1P) i(VQ1N) i(VQ2P) i(VQ2N) i(VO0P) i(VO0N) i(VO1P) i(VO1N) i(VO2P) i(VO2N) i(VO3P) i(VO3N) i(VO4P) i(VO4N) i(VO5P) i(VO5N) i(VO6P) i(VO6N) i(VO7P) i(VO7N) i(VO8P) i(VO8N) i(VO9P) i(VO9N) i(VO10P) i(VO10N) i(VO11P) i(VO11N) i(VO12P) i(VO12N) i(VO13P) i(VO13N) i(VO14P) i(VO14N) i(VO15P) i(VO15N)
wrdata sweep.txt v(clk) v(trk) v(cmp_eq) v(boost) v(vh) v(vin) i(VQ0P) i(VQ0N) i(VQ1P) i(VQ1N) i(VQ2P) i(VQ2N) i(VO0P) i(VO0N) i(VO1P) i(VO1N) i(VO2P) i(VO2N) i(VO3P) i(VO3N) i(VO4P) i(VO4N) i(VO5P) i(VO5N) i(VO6P) i(VO6N) i(VO7P) i(VO7N) i(VO8P) i(VO8N) i(VO9P) i(VO9N) i(VO10P) i(VO10N) i(VO11P) i(VO11N) i(VO12P) i(VO12N) i(VO13P) i(VO13N) i(VO14P) i(VO14N) i(VO15P) i(VO15N)

* write the schedule: first edge, edges and level in LSB of each level
echo "period $&period" > sweep_setup.txt
echo "level 0 3 -3.5" >> sweep_setup.txt
echo "level 3 1 -2.0" >> sweep_setup.txt
echo "level 4 1 -0.5" >> sweep_setup.txt
echo "level 5 1 1.0" >> sweep_setup.txt
echo "level 6 1 2.5" >> sweep_setup.txt
echo "level 7 1 4.0" >> sweep_setup.txt
echo "level 8 1 5.5" >> sweep_setup.txt
echo "level 9 1 7.0" >> sweep_setup.txt
echo "level 10 1 8.5" >> sweep_setup.txt
echo "level 11 1 10.0" >> sweep_setup.txt
echo "level 12 1 11.5" >> sweep_setup.txt
echo "level 13 1 13.0" >> sweep_setup.txt
echo "level 14 1 14.5" >> sweep_setup.txt
echo "level 15 1 16.0" >> sweep_setup.txt
echo "level 16 1 17.5" >> sweep_setup.txt
echo "level 17 1 19.0" >> sweep_setup.txt
echo "level 18 1 20.5" >> sweep_setup.txt
echo "level 19 1 22.0" >> sweep_setup.txt
echo "level 20 1 23.5" >> sweep_setup.txt
echo "level 21 1 25.0" >> sweep_setup.txt
echo "level 22 1 26.5" >> sweep_setup.txt
echo "level 23 1 28.0" >> sweep_setup.txt
echo "level 24 1 29.5" >> sweep_setup.txt
echo "level 25 1 31.0" >> sweep_setup.txt
echo "level 26 1 32.5" >> sweep_setup.txt
echo "level 27 1 34.0" >> sweep_setup.txt
echo "level 28 1 35.5" >> sweep_setup.txt
echo "level 29 1 37.0" >> sweep_setup.txt
echo "level 30 1 38.5" >> sweep_setup.txt
echo "level 31 1 40.0" >> sweep_setup.txt
echo "level 32 1 41.5" >> sweep_setup.txt
echo "level 33 1 43.0" >> sweep_setup.txt
echo "level 34 1 44.5" >> sweep_setup.txt
echo "level 35 1 46.0" >> sweep_setup.txt
echo "level 36 1 47.5" >> sweep_setup.txt
echo "level 37 1 49.0" >> sweep_setup.txt
echo "level 38 1 50.5" >> sweep_setup.txt
echo "level 39 1 52.0" >> sweep_setup.txt
echo "level 40 1 53.5" >> sweep_setup.txt
echo "level 41 1 55.0" >> sweep_setup.txt
echo "level 42 1 56.5" >> sweep_setup.txt
echo "level 43 1 58.0" >> sweep_setup.txt
echo "level 44 1 59.5" >> sweep_setup.txt
echo "level 45 1 61.0" >> sweep_setup.txt
echo "level 46 1 62.5" >> sweep_setup.txt
echo "level 47 1 64.0" >> sweep_setup.txt
echo "level 48 1 65.5" >> sweep_setup.txt
echo "level 49 1 67.0" >> sweep_setup.txt
echo "level 50 2 0.5" >> sweep_setup.txt
echo "level 52 2 63.5" >> sweep_setup.txt
echo "level 54 2 8.3" >> sweep_setup.txt
echo "level 56 2 56.6" >> sweep_setup.txt
echo "level 58 2 16.3" >> sweep_setup.txt
echo "level 60 2 40.6" >> sweep_setup.txt
.endc
.end
