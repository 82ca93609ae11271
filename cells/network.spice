* Averaging-interpolation network

.subckt network F0P F0N F1P F1N F2P F2N F3P F3N AVG_EN FEQ O0P O0N O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N O6P O6N O7P O7N O8P O8N O9P O9N O10P O10N O11P O11N O12P O12N O13P O13N O14P O14N O15P O15N VDD VSS

* folder output diodes
* The unit is W=0.45 L=2.1 and a diode has 32 units. Every branch is m units of the same
* device, so the weights are exact ratios and every branch falls in the same model bin (the kit
* bins a multi-finger device by its total width); mult=m gives each branch the threshold sigma of
* its whole gate area. The unit runs at gm/Id of about 9, where a 0.95 um2 gate
* gives about 0.6 % current sigma on an output side; the 112 units on each diode node then
* settle with about 2 ns at It = 90 uA (a little slower at the 84 uA built), which the diode
* equalizers turn into a gain.
XD0P F0P F0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=32 m=32 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  ; 32 units, so an output side of 20 units carries 5/8 of the folder current
XD0N F0N F0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=32 m=32 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XD1P F1P F1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=32 m=32 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XD1N F1N F1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=32 m=32 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XD2P F2P F2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=32 m=32 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XD2N F2N F2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=32 m=32 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XD3P F3P F3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=32 m=32 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XD3N F3N F3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=32 m=32 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* diode pair equalizers
* Each folder's diode pair is shorted while the track-and-hold tracks, so the differential
* develops from zero after the sampling edge and the node time constant sets a gain, not a
* memory of the previous sample.
XQ0 F0P FEQ F0N VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9  ; lvt, because the diodes sit near 0.8 V at the slow corners; about 150 ohm, so the pair starts each conversion within a few mV at any fold current
XQ1 F1P FEQ F1N VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9
XQ2 F2P FEQ F2N VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9
XQ3 F3P FEQ F3N VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9

* AVG_EN complement
XIP AVG_ENB AVG_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN AVG_ENB AVG_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* neighbour gate selection
* With AVG_EN low the neighbour gates are pulled to VSS, so that the neighbour branches add
* neither signal nor mismatch, and the bias lowers the comparator ICC by the common mode that
* they carried. The gates carry no current, so single nfet switches pass these 0.6 V levels.
XE0P F0P AVG_EN B0P VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; about 1 kohm against 0.15 pF of neighbour gates
XR0P VSS AVG_ENB B0P VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE0N F0N AVG_EN B0N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR0N VSS AVG_ENB B0N VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE1P F1P AVG_EN B1P VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1P VSS AVG_ENB B1P VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE1N F1N AVG_EN B1N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1N VSS AVG_ENB B1N VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2P F2P AVG_EN B2P VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2P VSS AVG_ENB B2P VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2N F2N AVG_EN B2N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2N VSS AVG_ENB B2N VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE3P F3P AVG_EN B3P VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3P VSS AVG_ENB B3P VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE3N F3N AVG_EN B3N VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3N VSS AVG_ENB B3N VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* quarter-unit trims
* The folded signal bends toward its fold peaks over the 4 LSB between folder crossings, so a
* plain 9:3 split put the crossings of outputs 4i+1 and 4i+3 about 0.04 LSB toward the nearer
* folder crossing at every corner. Each of these outputs takes a quarter unit more from its far
* folder, four units in series on one gate (the T branches), so that the trim stays in the
* unit's model bin and adds about 0.1 uA to the output common mode.

* output 0, own branches on F and neighbour branches on B
X0PF0 O0P F0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=12 m=12 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X0PBm1 O0P B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X0PB1 O0P B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X0NF0 O0N F0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=12 m=12 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X0NBm1 O0N B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X0NB1 O0N B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 1, own branches on F and neighbour branches on B
X1PF0 O1P F0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1PF1 O1P F1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1PT0 O1P F1P Q1PA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1PT1 Q1PA F1P Q1PB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1PT2 Q1PB F1P Q1PC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1PT3 Q1PC F1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1PBm1 O1P B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1PB1 O1P B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1PB0 O1P B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1PB2 O1P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1NF0 O1N F0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1NF1 O1N F1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1NT0 O1N F1N Q1NA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1NT1 Q1NA F1N Q1NB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1NT2 Q1NB F1N Q1NC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1NT3 Q1NC F1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1NBm1 O1N B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1NB1 O1N B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1NB0 O1N B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X1NB2 O1N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 2, own branches on F and neighbour branches on B
X2PF0 O2P F0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X2PF1 O2P F1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X2PBm1 O2P B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X2PB1 O2P B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X2PB0 O2P B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X2PB2 O2P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X2NF0 O2N F0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X2NF1 O2N F1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X2NBm1 O2N B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X2NB1 O2N B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X2NB0 O2N B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X2NB2 O2N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 3, own branches on F and neighbour branches on B
X3PF0 O3P F0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3PT0 O3P F0P Q3PA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3PT1 Q3PA F0P Q3PB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3PT2 Q3PB F0P Q3PC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3PT3 Q3PC F0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3PF1 O3P F1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3PBm1 O3P B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3PB1 O3P B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3PB0 O3P B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3PB2 O3P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3NF0 O3N F0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3NT0 O3N F0N Q3NA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3NT1 Q3NA F0N Q3NB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3NT2 Q3NB F0N Q3NC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3NT3 Q3NC F0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3NF1 O3N F1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3NBm1 O3N B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3NB1 O3N B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3NB0 O3N B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X3NB2 O3N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 4, own branches on F and neighbour branches on B
X4PF1 O4P F1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=12 m=12 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X4PB0 O4P B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X4PB2 O4P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X4NF1 O4N F1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=12 m=12 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X4NB0 O4N B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X4NB2 O4N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 5, own branches on F and neighbour branches on B
X5PF1 O5P F1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5PF2 O5P F2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5PT0 O5P F2P Q5PA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5PT1 Q5PA F2P Q5PB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5PT2 Q5PB F2P Q5PC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5PT3 Q5PC F2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5PB0 O5P B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5PB2 O5P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5PB1 O5P B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5PB3 O5P B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5NF1 O5N F1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5NF2 O5N F2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5NT0 O5N F2N Q5NA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5NT1 Q5NA F2N Q5NB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5NT2 Q5NB F2N Q5NC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5NT3 Q5NC F2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5NB0 O5N B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5NB2 O5N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5NB1 O5N B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X5NB3 O5N B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 6, own branches on F and neighbour branches on B
X6PF1 O6P F1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X6PF2 O6P F2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X6PB0 O6P B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X6PB2 O6P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X6PB1 O6P B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X6PB3 O6P B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X6NF1 O6N F1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X6NF2 O6N F2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X6NB0 O6N B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X6NB2 O6N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X6NB1 O6N B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X6NB3 O6N B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 7, own branches on F and neighbour branches on B
X7PF1 O7P F1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7PT0 O7P F1P Q7PA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7PT1 Q7PA F1P Q7PB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7PT2 Q7PB F1P Q7PC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7PT3 Q7PC F1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7PF2 O7P F2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7PB0 O7P B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7PB2 O7P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7PB1 O7P B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7PB3 O7P B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7NF1 O7N F1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7NT0 O7N F1N Q7NA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7NT1 Q7NA F1N Q7NB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7NT2 Q7NB F1N Q7NC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7NT3 Q7NC F1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7NF2 O7N F2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7NB0 O7N B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7NB2 O7N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7NB1 O7N B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X7NB3 O7N B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 8, own branches on F and neighbour branches on B
X8PF2 O8P F2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=12 m=12 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X8PB1 O8P B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X8PB3 O8P B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X8NF2 O8N F2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=12 m=12 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X8NB1 O8N B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X8NB3 O8N B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 9, own branches on F and neighbour branches on B
X9PF2 O9P F2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9PF3 O9P F3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9PT0 O9P F3P Q9PA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9PT1 Q9PA F3P Q9PB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9PT2 Q9PB F3P Q9PC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9PT3 Q9PC F3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9PB1 O9P B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9PB3 O9P B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9PB2 O9P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9PB4 O9P B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9NF2 O9N F2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9NF3 O9N F3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9NT0 O9N F3N Q9NA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9NT1 Q9NA F3N Q9NB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9NT2 Q9NB F3N Q9NC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9NT3 Q9NC F3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9NB1 O9N B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9NB3 O9N B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9NB2 O9N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X9NB4 O9N B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 10, own branches on F and neighbour branches on B
X10PF2 O10P F2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X10PF3 O10P F3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X10PB1 O10P B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X10PB3 O10P B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X10PB2 O10P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X10PB4 O10P B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X10NF2 O10N F2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X10NF3 O10N F3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X10NB1 O10N B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X10NB3 O10N B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X10NB2 O10N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X10NB4 O10N B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 11, own branches on F and neighbour branches on B
X11PF2 O11P F2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11PT0 O11P F2P Q11PA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11PT1 Q11PA F2P Q11PB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11PT2 Q11PB F2P Q11PC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11PT3 Q11PC F2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11PF3 O11P F3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11PB1 O11P B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11PB3 O11P B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11PB2 O11P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11PB4 O11P B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11NF2 O11N F2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11NT0 O11N F2N Q11NA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11NT1 Q11NA F2N Q11NB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11NT2 Q11NB F2N Q11NC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11NT3 Q11NC F2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11NF3 O11N F3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11NB1 O11N B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11NB3 O11N B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11NB2 O11N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X11NB4 O11N B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 12, own branches on F and neighbour branches on B
X12PF3 O12P F3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=12 m=12 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X12PB2 O12P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X12PB4 O12P B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X12NF3 O12N F3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=12 m=12 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X12NB2 O12N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X12NB4 O12N B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=4 m=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 13, own branches on F and neighbour branches on B
X13PF3 O13P F3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13PF4 O13P F0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13PT0 O13P F0N Q13PA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13PT1 Q13PA F0N Q13PB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13PT2 Q13PB F0N Q13PC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13PT3 Q13PC F0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13PB2 O13P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13PB4 O13P B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13PB3 O13P B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13PB5 O13P B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13NF3 O13N F3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13NF4 O13N F0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13NT0 O13N F0P Q13NA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13NT1 Q13NA F0P Q13NB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13NT2 Q13NB F0P Q13NC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13NT3 Q13NC F0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13NB2 O13N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13NB4 O13N B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13NB3 O13N B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X13NB5 O13N B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 14, own branches on F and neighbour branches on B
X14PF3 O14P F3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X14PF4 O14P F0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X14PB2 O14P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X14PB4 O14P B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X14PB3 O14P B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X14PB5 O14P B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X14NF3 O14N F3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X14NF4 O14N F0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=6 m=6 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X14NB2 O14N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X14NB4 O14N B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X14NB3 O14N B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X14NB5 O14N B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=2 m=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output 15, own branches on F and neighbour branches on B
X15PF3 O15P F3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15PT0 O15P F3P Q15PA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15PT1 Q15PA F3P Q15PB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15PT2 Q15PB F3P Q15PC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15PT3 Q15PC F3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15PF4 O15P F0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15PB2 O15P B2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15PB4 O15P B0N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15PB3 O15P B3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15PB5 O15P B1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15NF3 O15N F3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15NT0 O15N F3N Q15NA VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15NT1 Q15NA F3N Q15NB VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15NT2 Q15NB F3N Q15NC VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15NT3 Q15NC F3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15NF4 O15N F0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=9 m=9 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15NB2 O15N B2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15NB4 O15N B0P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15NB3 O15N B3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
X15NB5 O15N B1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.45 L=2.1 mult=3 m=3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

.ends network
