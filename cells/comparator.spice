* Regenerative current comparator

.subckt comparator INP INN EQ EQB BOOST PICC VCL OUT VDD VSS

* input current sources
XICCP INP PICC VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; the geometry of the bias ICC diode, 160 um2 at Vdsat 0.3 V for about 0.09 uA of sigma; each side sources the core output common mode plus 6.75 uA
XICCN INN PICC VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bistable pair
XLATP INP INN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long, so its mismatch adds about 0.1 uA; W=1 keeps the nodes near 1.2 V at slow_hot, where W=0.5 needed 1.4 V and left the ICC sources in triode
XLATN INN INP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equalizer
* Each switch is split in two halves of opposite orientation, so that its charge injection splits evenly.
XEQN1 INP EQ INN VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; lvt, because the nodes sit near 1 V; about 300 ohm, so the 5 ns of equalization clear the last decision to well under 0.1 mV
XEQN2 INN EQ INP VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEQP1 INP EQB INN VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEQP2 INN EQB INP VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* common-mode floor
* While the nodes equalize, a follower from VCL keeps them from falling more than about 0.15 V
* (slow mode) to 0.3 V (fast mode) under their rest level. After a full-scale downward step the
* network outputs sink more than the ICC sources give for tens of nanoseconds, and without the
* floor the nodes fell to about 0.3 V, where the boost latch pair hardly conducts, so the SR latch
* kept the previous sample.
XCLF CLX VCL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; the bias replica's geometry; sources a few uA with little more Vgs
XCLP INP EQ CLX VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; one switch a node, so both nodes carry the same junction
XCLN INN EQ CLX VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost latch input pair
* The boost latch fires about 0.85 ns after the strobe, when the nodes have integrated the
* network current for about 3.6 ns since the equalizer opened, about 10 mV for 1 uA.
XBIP DP INP BTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; lvt, because the nodes sit at 0.65 V in slow mode; 6 um2 for 2.2 mV sigma
XBIN DN INN BTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBTL BTAIL BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; wide, so the tail does not slow the first discharge

* boost latch regeneration
XBNP OP ON DP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; L=0.3 halves their offset, which the input pair divides by its gain
XBNN ON OP DN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPP OP ON VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPN ON OP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost latch reset
XRSA OP BOOST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSB ON BOOST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSC DP BOOST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSD DN BOOST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* boost latch buffers
* Each output drives one inverter, so the load never depends on the stored state.
XSBN SET ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBP SET ON VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRBN RESET OP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBP RESET OP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR latch
XQA QX RESET VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQB Q QB QX VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQC Q RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQD Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQE QBX SET VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQF QB Q QBX VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQG QB SET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQH QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
XON OUT QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOP OUT QB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends comparator
