* Bias

.subckt bias IREF SPEED AVG_EN NBT PICC PICCC PCM PCAS VCL VDD VSS

* reference input
XR0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=13.333 L=4 ad=3.8666 as=3.8666 pd=27.246 ps=27.246  ; 20 uA at 1.5 uA/um

* master current, 30 uA fast and 7.5 uA slow
* The speed switch sits at the drain of the 22.5 uA copy, so its drop does not degenerate the mirror.
XM1 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 MS IREF VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMS PB SPEED MS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  ; wide, so that its Vsg leaves the nfet copies in saturation at 1.62 V

* tail gate
* The diode carries 120 uA, because the folder tails kick NBT through their drain overlap on
* every input step and the diode gm sets how fast the kick decays. It runs at 0.7 uA/um, so
* that the tails at W/L 30 carry It = 84 uA with little Vdsat: with the cascode floor, 90 uA
* drew 12.4 mW at typical against the 12 mW of the specification.
XP1 NBT PB VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XN1 NBT NBT VSS VSS sky130_fd_pr__nfet_01v8 W=171.4 L=4 nf=8 ad=24.853 as=31.066 pd=173.72 ps=217.15

* common-mode source replica
* A tail copy sinks 45 uA from a 5/49 copy of the folder common-mode source, cascoded like the
* folder output, so the folder sources give 4.9 It at the same Vsd and 0.4 It is left a side.
XN3 PCM NBT VSS VSS sky130_fd_pr__nfet_01v8 W=84 L=5.6 nf=4 ad=12.18 as=18.27 pd=85.16 ps=127.74  ; tail copy at half the folder tail W/L
XP3 PCM PCAS YCM VDD sky130_fd_pr__pfet_01v8 W=30 L=0.35 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48  ; folder cascode density, 1 uA/um
XP4 YCM PCM VDD VDD sky130_fd_pr__pfet_01v8 W=37.5 L=3 nf=5 ad=6.525 as=6.525 pd=46.74 ps=46.74  ; 5 of the 49 fingers of a folder source

* cascode gate
XN4 PCAS NBT VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16  ; 30 uA, so the cascode kick decays in about 3 ns
XP5 PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; long, so that the folding nodes sit about 0.6 V below VDD

* fine comparator ICC gate
* A 20/49 replica of a folder side as it was before the cascode floor (source, cascode, tails and
* a network diode) gives the network output common mode, and 6.75 uA from NBT is added to it. The
* floor adds 0.5 It to both the source and the sink of a folder side, so the diode current that
* the replica copies is unchanged. The diode has the geometry of
* the comparator ICC devices, so ICC follows the core output common mode over the corners.
XP7 YIC PCM VDD VDD sky130_fd_pr__pfet_01v8 W=150 L=3 nf=20 ad=21.75 as=23.925 pd=155.8 ps=171.38  ; 180 uA, 450 um2, so the replica keeps about 0.7 uA of sigma on ICC
XP8 ZIC PCAS YIC VDD sky130_fd_pr__pfet_01v8 W=120 L=0.35 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18
XN6 ZIC NBT VSS VSS sky130_fd_pr__nfet_01v8 W=305.1 L=5.6 nf=12 ad=44.24 as=51.61 pd=308.58 ps=360.01  ; 4.5 It at 20/49 scale, 1.1 % narrow because it sits at a higher Vds than the average tail
XN7 ZIC ZIC VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=13 m=13 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  ; 13 network units at the 14.7 uA remainder
XN8A PICC ZIC VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=12 m=12 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  ; the 12 own-branch units of an output side
XN8B PICCN ZIC VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=8 m=8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  ; the 8 neighbour-branch units, which AVG_EN low removes as it removes the branches
XS8 PICC AVG_EN PICCN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; about 6 mV at 6 uA, so the replica drain moves by less than its Vds tolerance
XN2 PICC NBT VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=4 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; 6.75 uA above the output common mode
XP2 PICC PICC VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* coarse comparator ICC gate
* The coarse pair output common mode does not change with AVG_EN, so the coarse comparators
* take a gate of their own from the whole 20-unit output side.
XN9 PICCC ZIC VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=20 m=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  ; 20 units, one output side
XN10 PICCC NBT VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=4 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; 6.75 uA above the output common mode
XP9 PICCC PICCC VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* comparator common-mode floor
* The surplus current through a replica of the comparator follower over eight bistable devices
* in parallel sets VCL, so the floor sits below the rest level of the equalized nodes and follows
* SPEED, process and temperature with it.
XP10 VCL PB VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; 6.75 uA fast, a quarter slow
XN11 VCL VCL VCLM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; the comparator follower
XN12 VCLM VCLM VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; eight bistable devices in parallel
XDCL VSS VCL VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; holds VCL against the followers' gate kick

.ends bias
