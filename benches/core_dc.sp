Orrfoldsense core crossings at DC

* supply and references
VDD VDD 0 {vdd}
VREFT REFT 0 1.55
RREFT REFT T32 1
VREFB REFB 0 0.55
RREFB REFB T0 1
IIREF 0 IREF 20u
RIREF IREF 0 10Meg

* digital levels
VSPEED SPEEDS 0 {vdd}
RSPEED SPEEDS SPEED 1k
VAVG AVGS 0 {vdd}
RAVG AVGS AVG_EN 1k

* comparator phases for equalize
VEQ EQ 0 {vdd}
VEQB EQB 0 0
VBOOST BOOST 0 0

* core equalizers open, as in hold
VFEQ FEQ 0 0
VFEQB FEQB 0 {vdd}

* input, up and back down
VVIN VINS 0 PWL(0 0.78 {ramp} 1.32 {2*ramp} 0.78)
RVIN VINS VIN 50

* blocks
XLADDER T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 0 ladder
XBIAS IREF SPEED AVG_EN NBT PICC PICCC PCM PCAS VCL VDD 0 bias
XCORE VIN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 AVG_EN FEQ FEQB NBT PCM PCAS
+ O0P O0N O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N O6P O6N O7P O7N O8P O8N O9P O9N O10P O10N O11P O11N O12P O12N O13P O13N O14P O14N O15P O15N VDD 0 core

* output current probes, positive when the core sinks
VO0P C0P O0P 0
VO0N C0N O0N 0
VO1P C1P O1P 0
VO1N C1N O1N 0
VO2P C2P O2P 0
VO2N C2N O2N 0
VO3P C3P O3P 0
VO3N C3N O3N 0
VO4P C4P O4P 0
VO4N C4N O4N 0
VO5P C5P O5P 0
VO5N C5N O5N 0
VO6P C6P O6P 0
VO6N C6N O6N 0
VO7P C7P O7P 0
VO7N C7N O7N 0
VO8P C8P O8P 0
VO8N C8N O8N 0
VO9P C9P O9P 0
VO9N C9N O9N 0
VO10P C10P O10P 0
VO10N C10N O10N 0
VO11P C11P O11P 0
VO11N C11N O11N 0
VO12P C12P O12P 0
VO12N C12N O12N 0
VO13P C13P O13P 0
VO13N C13N O13N 0
VO14P C14P O14P 0
VO14N C14N O14N 0
VO15P C15P O15P 0
VO15N C15N O15N 0

* comparators as loads
XCMP0 C0P C0N EQ EQB BOOST PICC VCL OUT0 VDD 0 comparator
XCMP1 C1P C1N EQ EQB BOOST PICC VCL OUT1 VDD 0 comparator
XCMP2 C2P C2N EQ EQB BOOST PICC VCL OUT2 VDD 0 comparator
XCMP3 C3P C3N EQ EQB BOOST PICC VCL OUT3 VDD 0 comparator
XCMP4 C4P C4N EQ EQB BOOST PICC VCL OUT4 VDD 0 comparator
XCMP5 C5P C5N EQ EQB BOOST PICC VCL OUT5 VDD 0 comparator
XCMP6 C6P C6N EQ EQB BOOST PICC VCL OUT6 VDD 0 comparator
XCMP7 C7P C7N EQ EQB BOOST PICC VCL OUT7 VDD 0 comparator
XCMP8 C8P C8N EQ EQB BOOST PICC VCL OUT8 VDD 0 comparator
XCMP9 C9P C9N EQ EQB BOOST PICC VCL OUT9 VDD 0 comparator
XCMP10 C10P C10N EQ EQB BOOST PICC VCL OUT10 VDD 0 comparator
XCMP11 C11P C11N EQ EQB BOOST PICC VCL OUT11 VDD 0 comparator
XCMP12 C12P C12N EQ EQB BOOST PICC VCL OUT12 VDD 0 comparator
XCMP13 C13P C13N EQ EQB BOOST PICC VCL OUT13 VDD 0 comparator
XCMP14 C14P C14N EQ EQB BOOST PICC VCL OUT14 VDD 0 comparator
XCMP15 C15P C15N EQ EQB BOOST PICC VCL OUT15 VDD 0 comparator

* The SR output latches hold their state with both inputs low, and a solver that starts them
* half way falls back to gmin stepping; each is started in one state (1.8 V is only a guess).
.nodeset v(xcmp0.q)=0 v(xcmp0.qb)=1.8 v(xcmp1.q)=0 v(xcmp1.qb)=1.8 v(xcmp2.q)=0 v(xcmp2.qb)=1.8 v(xcmp3.q)=0 v(xcmp3.qb)=1.8
+ v(xcmp4.q)=0 v(xcmp4.qb)=1.8 v(xcmp5.q)=0 v(xcmp5.qb)=1.8 v(xcmp6.q)=0 v(xcmp6.qb)=1.8 v(xcmp7.q)=0 v(xcmp7.qb)=1.8
+ v(xcmp8.q)=0 v(xcmp8.qb)=1.8 v(xcmp9.q)=0 v(xcmp9.qb)=1.8 v(xcmp10.q)=0 v(xcmp10.qb)=1.8 v(xcmp11.q)=0 v(xcmp11.qb)=1.8
+ v(xcmp12.q)=0 v(xcmp12.qb)=1.8 v(xcmp13.q)=0 v(xcmp13.qb)=1.8 v(xcmp14.q)=0 v(xcmp14.qb)=1.8 v(xcmp15.q)=0 v(xcmp15.qb)=1.8

* The input ramps through the span in 50 us and back, in steps of 1 mV, because a DC sweep falls
* back to gmin stepping on most points with the latches held, and a transient keeps their state
* from point to point. The core lags the ramp by under 0.01 LSB, and the post script averages the
* two directions.
.param ramp=50u
.csparam ramp=50u

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let step = ramp / 540
let stop = 2 * ramp
save v(VINS) i(VO0P) i(VO0N) i(VO1P) i(VO1N) i(VO2P) i(VO2N) i(VO3P) i(VO3N) i(VO4P) i(VO4N) i(VO5P) i(VO5N) i(VO6P) i(VO6N) i(VO7P) i(VO7N) i(VO8P) i(VO8N) i(VO9P) i(VO9N) i(VO10P) i(VO10N) i(VO11P) i(VO11N) i(VO12P) i(VO12N) i(VO13P) i(VO13N) i(VO14P) i(VO14N) i(VO15P) i(VO15N)

* sweep with the neighbour branches
tran $&step $&stop 0 $&step
wrdata core_dc_avg_on.txt v(VINS) i(VO0P) i(VO0N) i(VO1P) i(VO1N) i(VO2P) i(VO2N) i(VO3P) i(VO3N) i(VO4P) i(VO4N) i(VO5P) i(VO5N) i(VO6P) i(VO6N) i(VO7P) i(VO7N) i(VO8P) i(VO8N) i(VO9P) i(VO9N) i(VO10P) i(VO10N) i(VO11P) i(VO11N) i(VO12P) i(VO12N) i(VO13P) i(VO13N) i(VO14P) i(VO14N) i(VO15P) i(VO15N)

* sweep with the replica bias in their place
alter VAVG dc=0
tran $&step $&stop 0 $&step
wrdata core_dc_avg_off.txt v(VINS) i(VO0P) i(VO0N) i(VO1P) i(VO1N) i(VO2P) i(VO2N) i(VO3P) i(VO3N) i(VO4P) i(VO4N) i(VO5P) i(VO5N) i(VO6P) i(VO6N) i(VO7P) i(VO7N) i(VO8P) i(VO8N) i(VO9P) i(VO9N) i(VO10P) i(VO10N) i(VO11P) i(VO11N) i(VO12P) i(VO12N) i(VO13P) i(VO13N) i(VO14P) i(VO14N) i(VO15P) i(VO15N)
.endc

.include benches/cpu_time.inc
.end
