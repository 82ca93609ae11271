* Folding core

.include cells/folder.spice
.include cells/network.spice

.subckt core VIN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 AVG_EN FEQ FEQB NBT PCM PCAS O0P O0N O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N O6P O6N O7P O7N O8P O8N O9P O9N O10P O10N O11P O11N O12P O12N O13P O13N O14P O14N O15P O15N VDD VSS

* folders, pair m of folder i on tap i + 4m + 8
XF0 VIN T0 T4 T8 T12 T16 T20 T24 T28 NBT PCM PCAS FEQB F0P F0N VDD VSS folder
XF1 VIN T1 T5 T9 T13 T17 T21 T25 T29 NBT PCM PCAS FEQB F1P F1N VDD VSS folder
XF2 VIN T2 T6 T10 T14 T18 T22 T26 T30 NBT PCM PCAS FEQB F2P F2N VDD VSS folder
XF3 VIN T3 T7 T11 T15 T19 T23 T27 T31 NBT PCM PCAS FEQB F3P F3N VDD VSS folder

* network
XN F0P F0N F1P F1N F2P F2N F3P F3N AVG_EN FEQ O0P O0N O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N O6P O6N O7P O7N O8P O8N O9P O9N O10P O10N O11P O11N O12P O12N O13P O13N O14P O14N O15P O15N VDD VSS network

* bias decoupling
* Every input step moves the tail drains, and the tail overlap kicks NBT by a few mV, which
* shifts all tails together and takes a large share of the 0.4 It folder output common mode.
* About 64 pF on NBT halves the kick, and 5 pF on PCAS holds the cascode gates while the
* folding nodes swing. The NBT capacitors are lvt, so that their channels stay inverted
* 0.75 V above VSS at the slow corners.
XDNBT0 VSS NBT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XDNBT1 VSS NBT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XDNBT2 VSS NBT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XDNBT3 VSS NBT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XDNBT4 VSS NBT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XDNBT5 VSS NBT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XDNBT6 VSS NBT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XDNBT7 VSS NBT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XDPCAS VDD PCAS VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

.ends core
