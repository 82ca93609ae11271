* Bias

.subckt bias IREF SPEED NBT PICC PCM PCAS NREP VDD VSS

* reference input
XR0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=13.333 L=4 ad=3.8666 as=3.8666 pd=27.246 ps=27.246  ; 20 uA at the current density of the NBT diode

* master current, 30 uA fast and 7.5 uA slow
* The speed switch sits at the drain of the 22.5 uA copy, so its drop does not degenerate the mirror.
XM1 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 MS IREF VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMS PB SPEED MS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  ; wide, so that its Vsg leaves the nfet copies in saturation at 1.62 V

* tail gate
XP1 NBT PB VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XN1 NBT NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 30 uA reference of the tails

* comparator ICC gate
XN2 PICC NBT VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 18 uA
XP2 PICC PICC VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* common-mode source replica
* A tail copy sinks 30 uA from a 1/4.8 copy of the folder common-mode source, cascoded like the
* folder output, so the folder sources give 4.8 It at the same Vsd and 0.3 It is left a side.
XN3 PCM NBT VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58  ; tail copy, its drain near the tail Vds
XP3 PCM PCAS YCM VDD sky130_fd_pr__pfet_01v8 W=30 L=0.35 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48  ; folder cascode density at 30 uA against 9 uA
XP4 YCM PCM VDD VDD sky130_fd_pr__pfet_01v8 W=42.5 L=2.5 nf=5 ad=7.395 as=7.395 pd=52.74 ps=52.74  ; 5 of the 24 fingers of a folder source

* cascode gate
XN4 PCAS NBT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP5 PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long, so that the folding nodes sit about 0.45 V below VDD

* neighbour replica bias
XP6 NREP PB VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XN5 NREP NREP VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.6 nf=40 ad=3.48 as=3.654 pd=35.6 ps=37.38  ; a network diode at 30 uA against 9 uA

.ends bias
