Model block run: track-and-hold and core steps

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

* Levels in LSB above 0.8 V, 3 edges each; edge n samples at (n + 0.5) periods and its level is
* set 0.1 period after edge n - 1, in hold. The steps run both ways over most of the span.
Vin vin_src 0 PWL(0 0.80390625
+ {2.6*period} 0.80390625 {2.6*period+100p} 1.29609375
+ {5.6*period} 1.29609375 {5.6*period+100p} 0.86484375
+ {8.6*period} 0.86484375 {8.6*period+100p} 1.24218750
+ {11.6*period} 1.24218750 {11.6*period+100p} 0.92734375
+ {14.6*period} 0.92734375 {14.6*period+100p} 1.17968750
+ {17.6*period} 1.17968750 {17.6*period+100p} 0.98984375
+ {20.6*period} 0.98984375 {20.6*period+100p} 1.11718750
+ {23.6*period} 1.11718750 {23.6*period+100p} 1.05234375
+ {26.6*period} 1.05234375 {26.6*period+100p} 0.80390625)
Rin vin_src vin 50

* clocks and bias
Xclockgen clk speed trk trkb eclk eq eqb boost feq feqb vdd 0 clockgen
Xbias iref speed avg_en nbt picc piccc pcm pcas vdd 0 bias

* track-and-hold, ladder, core and coarse pairs
Xth vin vh trk trkb vdd 0 th
Xladder vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vreft 0 ladder
Xcore vh vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 avg_en feq feqb nbt pcm pcas
+ O0P O0N O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N O6P O6N O7P O7N O8P O8N O9P O9N O10P O10N O11P O11N O12P O12N O13P O13N O14P O14N O15P O15N vdd 0 core
Xcoarse0 vh t12 nbt c0p c0n vdd 0 coarse_pair
Xcoarse1 vh t16 nbt c1p c1n vdd 0 coarse_pair
Xcoarse2 vh t20 nbt c2p c2n vdd 0 coarse_pair
Vc0p c0p cmp 0
Vc0n c0n cmp 0
Vc1p c1p cmp 0
Vc1n c1n cmp 0
Vc2p c2p cmp 0
Vc2n c2n cmp 0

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
save v(clk) v(trk) v(vh) v(vin) i(VO0P) i(VO0N) i(VO1P) i(VO1N) i(VO2P) i(VO2N) i(VO3P) i(VO3N) i(VO4P) i(VO4N) i(VO5P) i(VO5N) i(VO6P) i(VO6N) i(VO7P) i(VO7N) i(VO8P) i(VO8N) i(VO9P) i(VO9N) i(VO10P) i(VO10N) i(VO11P) i(VO11N) i(VO12P) i(VO12N) i(VO13P) i(VO13N) i(VO14P) i(VO14N) i(VO15P) i(VO15N)
let tstop = 30 * period + 0.2 * period
let tmax = period / 20
tran 10p $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize v(clk) v(trk) v(vh) v(vin) i(VO0P) i(VO0N) i(VO1P) i(VO1N) i(VO2P) i(VO2N) i(VO3P) i(VO3N) i(VO4P) i(VO4N) i(VO5P) i(VO5N) i(VO6P) i(VO6N) i(VO7P) i(VO7N) i(VO8P) i(VO8N) i(VO9P) i(VO9N) i(VO10P) i(VO10N) i(VO11P) i(VO11N) i(VO12P) i(VO12N) i(VO13P) i(VO13N) i(VO14P) i(VO14N) i(VO15P) i(VO15N)
wrdata step.txt v(clk) v(trk) v(vh) v(vin) i(VO0P) i(VO0N) i(VO1P) i(VO1N) i(VO2P) i(VO2N) i(VO3P) i(VO3N) i(VO4P) i(VO4N) i(VO5P) i(VO5N) i(VO6P) i(VO6N) i(VO7P) i(VO7N) i(VO8P) i(VO8N) i(VO9P) i(VO9N) i(VO10P) i(VO10N) i(VO11P) i(VO11N) i(VO12P) i(VO12N) i(VO13P) i(VO13N) i(VO14P) i(VO14N) i(VO15P) i(VO15N)

* write the schedule: first edge, edges and level in LSB of each level
echo "period $&period" > step_setup.txt
echo "level 0 3 0.5" >> step_setup.txt
echo "level 3 3 63.5" >> step_setup.txt
echo "level 6 3 8.3" >> step_setup.txt
echo "level 9 3 56.6" >> step_setup.txt
echo "level 12 3 16.3" >> step_setup.txt
echo "level 15 3 48.6" >> step_setup.txt
echo "level 18 3 24.3" >> step_setup.txt
echo "level 21 3 40.6" >> step_setup.txt
echo "level 24 3 32.3" >> step_setup.txt
echo "level 27 3 0.5" >> step_setup.txt
.endc
.end
