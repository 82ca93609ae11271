* Reference ladder
.subckt ladder T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 VSS

* 32 segments of 31.25 mV
* Each segment is 52 parallel units of 1.41 x 10 um, about 50 ohm, 1.6 kohm in all. Every input
* step moves the pair source nodes, which push channel charge into the taps through the pairs on
* them, and the ladder must give it back before the strobe: at 3.2 kohm the taps were still up
* to 2.5 mV off at slow_cold when the first sample after a full-scale step was strobed. The long
* units keep the contact heads near 9 % of the resistance, so the middle tap sigma is about
* 0.09 mV. The kit divides both mismatch terms by sqrt(mult) as for 52 separate units, and every
* segment is its own instance with its own draw.
XR0 T0 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR1 T1 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR2 T2 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR3 T3 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR4 T4 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR5 T5 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR6 T6 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR7 T7 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR8 T8 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR9 T9 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR10 T10 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR11 T11 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR12 T12 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR13 T13 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR14 T14 T15 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR15 T15 T16 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR16 T16 T17 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR17 T17 T18 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR18 T18 T19 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR19 T19 T20 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR20 T20 T21 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR21 T21 T22 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR22 T22 T23 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR23 T23 T24 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR24 T24 T25 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR25 T25 T26 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR26 T26 T27 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR27 T27 T28 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR28 T28 T29 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR29 T29 T30 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR30 T30 T31 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52
XR31 T31 T32 VSS sky130_fd_pr__res_high_po w=1.41 l=10 mult=52 m=52

.ends ladder
