Model block run: comparator offsets and delays

* supply, bias current and modes
Vvdd vdd 0 {vdd}
Viref iref_src 0 {vdd}
Iiref iref_src iref 20u
Vspeed speed 0 {vdd}
Vavg avg_en 0 {vdd}

* clock through the source impedance of the converter benches
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Rclk clk_src clk 50

* clocks and bias
Xclockgen clk speed trk trkb eclk eq eqb boost feq feqb vdd 0 clockgen
Xbias iref speed avg_en nbt picc piccc pcm pcas VCL vdd 0 bias

* Differential input staircase (uA), one step a cycle 1 ns after the sampling edge, from
* stair_low after a few cycles that settle the bias, about each comparator's own centre; each common mode is that of
* its core output at its crossings.
.param first_step={settle*period + period/2 + 1n}
Bstair stair 0 V = {stair_low} + {stair_step} * floor((time - {first_step}) / {period}) * (time > {first_step})
Rstair stair 0 1Meg

* input sinks, each with the drain of a network output device and, for the fine comparators,
* the wiring of its core output net as extracted
BI0P F0P 0 I = {icm0} + 0.5u * (v(stair) + {centre0})
BI0N F0N 0 I = {icm0} - 0.5u * (v(stair) + {centre0})
CL0P F0P 0 {40f + cwire0p}
CL0N F0N 0 {40f + cwire0n}
BI1P F1P 0 I = {icm1} + 0.5u * (v(stair) + {centre1})
BI1N F1N 0 I = {icm1} - 0.5u * (v(stair) + {centre1})
CL1P F1P 0 {40f + cwire1p}
CL1N F1N 0 {40f + cwire1n}
BI2P F2P 0 I = {icm2} + 0.5u * (v(stair) + {centre2})
BI2N F2N 0 I = {icm2} - 0.5u * (v(stair) + {centre2})
CL2P F2P 0 {40f + cwire2p}
CL2N F2N 0 {40f + cwire2n}
BI3P F3P 0 I = {icm3} + 0.5u * (v(stair) + {centre3})
BI3N F3N 0 I = {icm3} - 0.5u * (v(stair) + {centre3})
CL3P F3P 0 {40f + cwire3p}
CL3N F3N 0 {40f + cwire3n}
BI4P F4P 0 I = {icm4} + 0.5u * (v(stair) + {centre4})
BI4N F4N 0 I = {icm4} - 0.5u * (v(stair) + {centre4})
CL4P F4P 0 {40f + cwire4p}
CL4N F4N 0 {40f + cwire4n}
BI5P F5P 0 I = {icm5} + 0.5u * (v(stair) + {centre5})
BI5N F5N 0 I = {icm5} - 0.5u * (v(stair) + {centre5})
CL5P F5P 0 {40f + cwire5p}
CL5N F5N 0 {40f + cwire5n}
BI6P F6P 0 I = {icm6} + 0.5u * (v(stair) + {centre6})
BI6N F6N 0 I = {icm6} - 0.5u * (v(stair) + {centre6})
CL6P F6P 0 {40f + cwire6p}
CL6N F6N 0 {40f + cwire6n}
BI7P F7P 0 I = {icm7} + 0.5u * (v(stair) + {centre7})
BI7N F7N 0 I = {icm7} - 0.5u * (v(stair) + {centre7})
CL7P F7P 0 {40f + cwire7p}
CL7N F7N 0 {40f + cwire7n}
BI8P F8P 0 I = {icm8} + 0.5u * (v(stair) + {centre8})
BI8N F8N 0 I = {icm8} - 0.5u * (v(stair) + {centre8})
CL8P F8P 0 {40f + cwire8p}
CL8N F8N 0 {40f + cwire8n}
BI9P F9P 0 I = {icm9} + 0.5u * (v(stair) + {centre9})
BI9N F9N 0 I = {icm9} - 0.5u * (v(stair) + {centre9})
CL9P F9P 0 {40f + cwire9p}
CL9N F9N 0 {40f + cwire9n}
BI10P F10P 0 I = {icm10} + 0.5u * (v(stair) + {centre10})
BI10N F10N 0 I = {icm10} - 0.5u * (v(stair) + {centre10})
CL10P F10P 0 {40f + cwire10p}
CL10N F10N 0 {40f + cwire10n}
BI11P F11P 0 I = {icm11} + 0.5u * (v(stair) + {centre11})
BI11N F11N 0 I = {icm11} - 0.5u * (v(stair) + {centre11})
CL11P F11P 0 {40f + cwire11p}
CL11N F11N 0 {40f + cwire11n}
BI12P F12P 0 I = {icm12} + 0.5u * (v(stair) + {centre12})
BI12N F12N 0 I = {icm12} - 0.5u * (v(stair) + {centre12})
CL12P F12P 0 {40f + cwire12p}
CL12N F12N 0 {40f + cwire12n}
BI13P F13P 0 I = {icm13} + 0.5u * (v(stair) + {centre13})
BI13N F13N 0 I = {icm13} - 0.5u * (v(stair) + {centre13})
CL13P F13P 0 {40f + cwire13p}
CL13N F13N 0 {40f + cwire13n}
BI14P F14P 0 I = {icm14} + 0.5u * (v(stair) + {centre14})
BI14N F14N 0 I = {icm14} - 0.5u * (v(stair) + {centre14})
CL14P F14P 0 {40f + cwire14p}
CL14N F14N 0 {40f + cwire14n}
BI15P F15P 0 I = {icm15} + 0.5u * (v(stair) + {centre15})
BI15N F15N 0 I = {icm15} - 0.5u * (v(stair) + {centre15})
CL15P F15P 0 {40f + cwire15p}
CL15N F15N 0 {40f + cwire15n}
BJ0P G0P 0 I = {icm16} + 0.5u * (v(stair) + {centre16})
BJ0N G0N 0 I = {icm16} - 0.5u * (v(stair) + {centre16})
CM0P G0P 0 40f
CM0N G0N 0 40f
BJ1P G1P 0 I = {icm17} + 0.5u * (v(stair) + {centre17})
BJ1N G1N 0 I = {icm17} - 0.5u * (v(stair) + {centre17})
CM1P G1P 0 40f
CM1N G1N 0 40f
BJ2P G2P 0 I = {icm18} + 0.5u * (v(stair) + {centre18})
BJ2N G2N 0 I = {icm18} - 0.5u * (v(stair) + {centre18})
CM2P G2P 0 40f
CM2N G2N 0 40f

* comparators
XF0 F0P F0N EQ EQB BOOST PICC VCL OUT0 VDD 0 comparator
XF1 F1P F1N EQ EQB BOOST PICC VCL OUT1 VDD 0 comparator
XF2 F2P F2N EQ EQB BOOST PICC VCL OUT2 VDD 0 comparator
XF3 F3P F3N EQ EQB BOOST PICC VCL OUT3 VDD 0 comparator
XF4 F4P F4N EQ EQB BOOST PICC VCL OUT4 VDD 0 comparator
XF5 F5P F5N EQ EQB BOOST PICC VCL OUT5 VDD 0 comparator
XF6 F6P F6N EQ EQB BOOST PICC VCL OUT6 VDD 0 comparator
XF7 F7P F7N EQ EQB BOOST PICC VCL OUT7 VDD 0 comparator
XF8 F8P F8N EQ EQB BOOST PICC VCL OUT8 VDD 0 comparator
XF9 F9P F9N EQ EQB BOOST PICC VCL OUT9 VDD 0 comparator
XF10 F10P F10N EQ EQB BOOST PICC VCL OUT10 VDD 0 comparator
XF11 F11P F11N EQ EQB BOOST PICC VCL OUT11 VDD 0 comparator
XF12 F12P F12N EQ EQB BOOST PICC VCL OUT12 VDD 0 comparator
XF13 F13P F13N EQ EQB BOOST PICC VCL OUT13 VDD 0 comparator
XF14 F14P F14N EQ EQB BOOST PICC VCL OUT14 VDD 0 comparator
XF15 F15P F15N EQ EQB BOOST PICC VCL OUT15 VDD 0 comparator
XG0 G0P G0N EQ EQB BOOST PICCC VCL OUT16 VDD 0 comparator
XG1 G1P G1N EQ EQB BOOST PICCC VCL OUT17 VDD 0 comparator
XG2 G2P G2N EQ EQB BOOST PICCC VCL OUT18 VDD 0 comparator

* output wire loads, as in adc_analog
CW0 OUT0 0 5f
CW1 OUT1 0 5f
CW2 OUT2 0 5f
CW3 OUT3 0 5f
CW4 OUT4 0 5f
CW5 OUT5 0 5f
CW6 OUT6 0 5f
CW7 OUT7 0 5f
CW8 OUT8 0 5f
CW9 OUT9 0 5f
CW10 OUT10 0 5f
CW11 OUT11 0 5f
CW12 OUT12 0 5f
CW13 OUT13 0 5f
CW14 OUT14 0 5f
CW15 OUT15 0 5f
CW16 OUT16 0 5f
CW17 OUT17 0 5f
CW18 OUT18 0 5f

* Each SR latch starts in one state, so that the solver does not fall back to gmin stepping.
.nodeset v(xf0.q)=0 v(xf0.qb)={vdd} v(xf1.q)=0 v(xf1.qb)={vdd} v(xf2.q)=0 v(xf2.qb)={vdd} v(xf3.q)=0 v(xf3.qb)={vdd} v(xf4.q)=0 v(xf4.qb)={vdd} v(xf5.q)=0 v(xf5.qb)={vdd} v(xf6.q)=0 v(xf6.qb)={vdd} v(xf7.q)=0 v(xf7.qb)={vdd} v(xf8.q)=0 v(xf8.qb)={vdd} v(xf9.q)=0 v(xf9.qb)={vdd} v(xf10.q)=0 v(xf10.qb)={vdd} v(xf11.q)=0 v(xf11.qb)={vdd} v(xf12.q)=0 v(xf12.qb)={vdd} v(xf13.q)=0 v(xf13.qb)={vdd} v(xf14.q)=0 v(xf14.qb)={vdd} v(xf15.q)=0 v(xf15.qb)={vdd} v(xg0.q)=0 v(xg0.qb)={vdd} v(xg1.q)=0 v(xg1.qb)={vdd} v(xg2.q)=0 v(xg2.qb)={vdd}

.control
save v(clk) v(stair) v(OUT0) v(OUT1) v(OUT2) v(OUT3) v(OUT4) v(OUT5) v(OUT6) v(OUT7) v(OUT8) v(OUT9) v(OUT10) v(OUT11) v(OUT12) v(OUT13) v(OUT14) v(OUT15) v(OUT16) v(OUT17) v(OUT18) v(xf0.set) v(xf0.reset) v(xf1.set) v(xf1.reset) v(xf2.set) v(xf2.reset) v(xf3.set) v(xf3.reset) v(xf4.set) v(xf4.reset) v(xf5.set) v(xf5.reset) v(xf6.set) v(xf6.reset) v(xf7.set) v(xf7.reset) v(xf8.set) v(xf8.reset) v(xf9.set) v(xf9.reset) v(xf10.set) v(xf10.reset) v(xf11.set) v(xf11.reset) v(xf12.set) v(xf12.reset) v(xf13.set) v(xf13.reset) v(xf14.set) v(xf14.reset) v(xf15.set) v(xf15.reset) v(xg0.set) v(xg0.reset) v(xg1.set) v(xg1.reset) v(xg2.set) v(xg2.reset)
let tstop = (settle + cycles + 0.8) * period
let tmax = period / 20
tran 10p $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize v(clk) v(stair) v(OUT0) v(OUT1) v(OUT2) v(OUT3) v(OUT4) v(OUT5) v(OUT6) v(OUT7) v(OUT8) v(OUT9) v(OUT10) v(OUT11) v(OUT12) v(OUT13) v(OUT14) v(OUT15) v(OUT16) v(OUT17) v(OUT18) v(xf0.set) v(xf0.reset) v(xf1.set) v(xf1.reset) v(xf2.set) v(xf2.reset) v(xf3.set) v(xf3.reset) v(xf4.set) v(xf4.reset) v(xf5.set) v(xf5.reset) v(xf6.set) v(xf6.reset) v(xf7.set) v(xf7.reset) v(xf8.set) v(xf8.reset) v(xf9.set) v(xf9.reset) v(xf10.set) v(xf10.reset) v(xf11.set) v(xf11.reset) v(xf12.set) v(xf12.reset) v(xf13.set) v(xf13.reset) v(xf14.set) v(xf14.reset) v(xf15.set) v(xf15.reset) v(xg0.set) v(xg0.reset) v(xg1.set) v(xg1.reset) v(xg2.set) v(xg2.reset)
wrdata comparators.txt v(clk) v(stair) v(OUT0) v(OUT1) v(OUT2) v(OUT3) v(OUT4) v(OUT5) v(OUT6) v(OUT7) v(OUT8) v(OUT9) v(OUT10) v(OUT11) v(OUT12) v(OUT13) v(OUT14) v(OUT15) v(OUT16) v(OUT17) v(OUT18) v(xf0.set) v(xf0.reset) v(xf1.set) v(xf1.reset) v(xf2.set) v(xf2.reset) v(xf3.set) v(xf3.reset) v(xf4.set) v(xf4.reset) v(xf5.set) v(xf5.reset) v(xf6.set) v(xf6.reset) v(xf7.set) v(xf7.reset) v(xf8.set) v(xf8.reset) v(xf9.set) v(xf9.reset) v(xf10.set) v(xf10.reset) v(xf11.set) v(xf11.reset) v(xf12.set) v(xf12.reset) v(xf13.set) v(xf13.reset) v(xf14.set) v(xf14.reset) v(xf15.set) v(xf15.reset) v(xg0.set) v(xg0.reset) v(xg1.set) v(xg1.reset) v(xg2.set) v(xg2.reset)
.endc
.end
