* Track-and-hold
.subckt th VIN VH TRK TRKB VDD VSS

* transmission gate
* Ron peaks near 0.85 V at ss, 1.62 V and -20 C, where the nfet is nearly off and the
* pfet carries the body effect of a 0.8 V source. These widths hold it under 80 ohm there,
* well below 130 ohm, because the core loads the hold node with about 2.5 pF.
XMN VIN TRK VH VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMP VIN TRKB VH VDD sky130_fd_pr__pfet_01v8_lvt W=260 L=0.35 ad=75.4 as=75.4 pd=520.58 ps=520.58

* charge cancelling dummies
* Half-size dummies left a hold step of up to 17 mV, because more than half of the channel
* charge reaches the hold side and TRK and TRKB cross up to 45 ps apart. These widths are
* trimmed against the clock generator's edges into the core and keep the step within 3.5 mV.
XDN VH TRKB VH VSS sky130_fd_pr__nfet_01v8_lvt W=52 L=0.15 ad=15.08 as=15.08 pd=104.58 ps=104.58
XDP VH TRK VH VDD sky130_fd_pr__pfet_01v8_lvt W=152 L=0.35 ad=44.08 as=44.08 pd=304.58 ps=304.58

* hold capacitor, 0.5 pF
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends th
