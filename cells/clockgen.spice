* Clock generator

.subckt clockgen CLK SPEED TRK TRKB ECLK EQ EQB BOOST FEQ FEQB VDD VSS

* input buffer
XIN1N CLKN CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1P CLKN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2N CLKI CLKN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2P CLKI CLKN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* speed select polarity
XSPN SPEEDN SPEED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPP SPEEDN SPEED VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* boost delay, fast tap
XDA1N DA1 CLKI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; four long-channel stages set BOOST 0.85 ns after the strobe
XDA1P DA1 CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDA2N DA2 DA1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA2P DA2 DA1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDA3N DA3 DA2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA3P DA3 DA2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDA4N DA4 DA3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA4P DA4 DA3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* boost delay, slow tap
* SPEED low adds about 1.9 ns, because a quarter of the current needs four times as long to build the same voltage.
XDB1N DB1 DA4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB1P DB1 DA4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDB2N DB2 DB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB2P DB2 DB1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDB3N DB3 DB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB3P DB3 DB2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDB4N DB4 DB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB4P DB4 DB3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select boost delay
XMA1 MA SPEED MAX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2 MAX DA4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3 MA SPEED VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA4 MA DA4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1 MB SPEEDN MBX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 MBX DB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 MB SPEEDN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4 MB DB4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1 BDEL MA MCX VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2 MCX MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC3 BDEL MA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC4 BDEL MB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* track release delay
* The track-and-hold returns to track just after BOOST rises, not 0.3 ns after the strobe,
* because the comparator nodes integrate the input until the boost latch fires.
XDR1N DR1 BDEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR1P DR1 BDEL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDR2N RDEL DR1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR2P RDEL DR1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equalize delay
XDL1N DL1 RDEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL1P DL1 RDEL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDL2N DL2 DL1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL2P DL2 DL1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDL3N DL3 DL2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL3P DL3 DL2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDL4N DL4 DL3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL4P DL4 DL3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDL5N DL5 DL4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL5P DL5 DL4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDL6N LDEL DL5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL6P LDEL DL5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* boost phase
XBG1 BOOSTI CLKI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBG2 BOOSTI BDEL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBG3 BGX CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBG4 BOOSTI BDEL BGX VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBB1N BOOSTN BOOSTI VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBB1P BOOSTN BOOSTI VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBB2N BOOST BOOSTN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; nineteen boost tails and resets, about 0.4 pF with wire
XBB2P BOOST BOOSTN VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* equalize phase
* EQ opens about 2 ns after the sampling edge and closes again once the boost latch has decided,
* so the comparators integrate the network current while it develops, for about 3.6 ns in place of
* the 0.85 ns between the strobe and the boost. Their offsets, mostly the boost latch's, weigh
* against that integral.
XEG2 EQX LDEL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEG4 EQX LDEL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEB1N EQN EQX VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEB1P EQN EQX VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XEB2N EQ EQN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEB2P EQ EQN VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* equalize complement
* The pass gate stands in for the first inverter of EQ, so that EQ and EQB switch together.
XEP1N EQD VDD EQX VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEP1P EQD VSS EQX VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XEP2N EQB EQD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEP2P EQB EQD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* track phase
XTG1 TRKI CLKI VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTG2 TRKI RDEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTG3 TGX CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XTG4 TRKI RDEL TGX VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XTB1N TRKN TRKI VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTB1P TRKN TRKI VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTB2N TRKP TRKN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTB2P TRKP TRKN VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTB3N TRKQ TRKN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTB3P TRKQ TRKN VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTB4N TRKR TRKQ VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTB4P TRKR TRKQ VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* track drivers
XTD1N TRKB TRKP VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; about 0.9 pF of switch and dummy gates, 50 ps edges
XTD1P TRKB TRKP VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XTD2N TRK TRKR VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTD2P TRK TRKR VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* core equalize phase
* FEQ follows the track phase, so the folding nodes and the network diode pairs are shorted
* while the track-and-hold tracks and released at the sampling edge.
XFE1N FEQ TRKN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; FEQ drives about 70 fF of equalizer gates and the core wiring
XFE1P FEQ TRKN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFE2N FEQB FEQ VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; FEQB drives about 0.15 pF of folder equalizer gates
XFE2P FEQB FEQ VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* encoder clock
* ECLK rises on the falling CLK edge, the strobe of the next sample, because the comparator word
* holds from about 2 ns after one strobe until the boost latch fires after the next. The encoder
* then has 8 ns for its logic, for a latency of about 1.6 cycles.
XEC0N ECLKA CLKI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEC0P ECLKA CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEC1N ECLKN ECLKA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEC1P ECLKN ECLKA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEC2N ECLK ECLKN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEC2P ECLK ECLKN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cw_EQ EQ VSS 60f
Cw_EQB EQB VSS 60f
Cw_BOOST BOOST VSS 60f
Cw_FEQ FEQ VSS 40f
Cw_FEQB FEQB VSS 40f

.ends clockgen
