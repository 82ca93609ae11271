* Folder

.subckt folder VIN R0 R1 R2 R3 R4 R5 R6 R7 NBT PCM PCAS FEQB OUTP OUTN VDD VSS

* input pairs, m = -2 .. 5 on R0 .. R7
* The VIN side of even pairs goes to XN and of odd pairs to XP, so that
* I(OUTP) - I(OUTN) rises through zero at R2.
XA0 XN VIN S0 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16  ; 20 um2, near weak inversion at 45 uA a device; 25 um2 loads the hold node past its settling row
XB0 XP R0 S0 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XA1 XP VIN S1 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XB1 XN R1 S1 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XA2 XN VIN S2 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XB2 XP R2 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XA3 XP VIN S3 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XB3 XN R3 S3 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XA4 XN VIN S4 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XB4 XP R4 S4 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XA5 XP VIN S5 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XB5 XN R5 S5 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XA6 XN VIN S6 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XB6 XP R6 S6 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XA7 XP VIN S7 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XB7 XN R7 S7 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.25 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16

* tails
XT0 S0 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=168 L=5.6 nf=8 ad=24.36 as=30.45 pd=170.32 ps=212.9  ; It = 84 uA at W/L 30, so that Vdsat stays near 0.12 V and the tails keep their current at the bottom of the span; 940 um2
XT1 S1 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=168 L=5.6 nf=8 ad=24.36 as=30.45 pd=170.32 ps=212.9
XT2 S2 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=168 L=5.6 nf=8 ad=24.36 as=30.45 pd=170.32 ps=212.9
XT3 S3 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=168 L=5.6 nf=8 ad=24.36 as=30.45 pd=170.32 ps=212.9
XT4 S4 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=168 L=5.6 nf=8 ad=24.36 as=30.45 pd=170.32 ps=212.9
XT5 S5 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=168 L=5.6 nf=8 ad=24.36 as=30.45 pd=170.32 ps=212.9
XT6 S6 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=168 L=5.6 nf=8 ad=24.36 as=30.45 pd=170.32 ps=212.9
XT7 S7 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=168 L=5.6 nf=8 ad=24.36 as=30.45 pd=170.32 ps=212.9

* balance source
* Two half sources give the It that balances the even number of pairs. Tail currents rise with
* their drain voltage (about 3 uA/V), and a pair above VIN sits at its own reference while those
* below all follow VIN, so a single source on a fixed tap left up to 0.2 LSB that grew fold by
* fold. One half follows the higher of VIN and R3 and the other sits on R7, which cancels that
* ramp to first order without taking the half source into triode at the bottom of the span.
XBCA XP VIN SB1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; half a pair device, so its source follows the pair sources
XBCB XP R3 SB1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XBT1 SB1 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=84 L=5.6 nf=4 ad=12.18 as=18.27 pd=85.16 ps=127.74  ; half a tail, the same fingers
XBCC XP R7 SB2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XBT2 SB2 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=84 L=5.6 nf=4 ad=12.18 as=18.27 pd=85.16 ps=127.74

* common-mode sources
* The sources give 0.5 It a side more than the network takes, and the floor sinks below take it
* back at the cascode outputs. A full-scale upward step draws the charge of the pair source nodes
* out of the folding nodes through the pairs and cuts the cascodes off, and only the surplus of
* the sources recharges them: with 0.4 It the folding nodes were still about 100 mV low at the
* sampling edge and rose during hold, pulling the held voltage up through the pair overlap.
XCP XP PCM VDD VDD sky130_fd_pr__pfet_01v8 W=405 L=3 nf=54 ad=58.725 as=60.9 pd=420.66 ps=436.24  ; 5.4 It, 1215 um2, because their mismatch reaches F at 5.4 times It; longer ones leave no Vsg at 1.62 V and -20 C
XCN XN PCM VDD VDD sky130_fd_pr__pfet_01v8 W=405 L=3 nf=54 ad=58.725 as=60.9 pd=420.66 ps=436.24

* output cascodes
XKP OUTP PCAS XP VDD sky130_fd_pr__pfet_01v8 W=54 L=0.35 nf=18 ad=7.83 as=8.7 pd=59.22 ps=65.8  ; 1.5 uA/um at 0.9 It, near the weak-inversion gm without loading the folding node
XKN OUTN PCAS XN VDD sky130_fd_pr__pfet_01v8 W=54 L=0.35 nf=18 ad=7.83 as=8.7 pd=59.22 ps=65.8

* cascode current floor
XFLP OUTP NBT VSS VSS sky130_fd_pr__nfet_01v8 W=84 L=5.6 nf=4 ad=12.18 as=18.27 pd=85.16 ps=127.74  ; a half tail, 0.5 It, so the diode below keeps 0.4 It
XFLN OUTN NBT VSS VSS sky130_fd_pr__nfet_01v8 W=84 L=5.6 nf=4 ad=12.18 as=18.27 pd=85.16 ps=127.74

* folding node equalizer
* Shorts the folding nodes while the track-and-hold tracks, so that they start every
* conversion from the same state and not from the previous sample.
XEQF XP FEQB XN VDD sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=32.9 ps=43.86  ; about 100 ohm: at 300 ohm the fold current left a differential at release that the first sample after a step carried

.ends folder
