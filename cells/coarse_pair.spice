* Coarse pair

.subckt coarse_pair VIN REF NBT OUTP OUTN VDD VSS

* input pair and tail
XINP DP VIN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 10 um2 gives about 2.5 mV sigma against the 62 mV tolerance
XINN DN REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTAIL TAIL NBT VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* source bias
XBSN PSRC NBT VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBSP PSRC PSRC VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* cascode bias
* The narrow diode drops about 0.4 V more than a cascode, which holds the pair drains 0.3 V to 0.5 V below VDD.
XBCN PCAS NBT VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBCP PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* folding sources
XSRP DP PSRC VDD VDD sky130_fd_pr__pfet_01v8 W=65 L=2 ad=18.85 as=18.85 pd=130.58 ps=130.58  ; 30 uA each, 4.3 times the diode to make up for its larger drain voltage
XSRN DN PSRC VDD VDD sky130_fd_pr__pfet_01v8 W=65 L=2 ad=18.85 as=18.85 pd=130.58 ps=130.58

* folded cascodes
XCSP FP PCAS DP VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCSN FN PCAS DN VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output mirrors
* The reference side remainder grows when VIN rises, so it feeds OUTP.
XMDP FP FP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMON OUTN FP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN FN FN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOP OUTP FN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends coarse_pair
