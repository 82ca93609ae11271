* Track-and-hold
.subckt th VIN VH TRK TRKB VDD VSS

* transmission gate
* Ron peaks near 0.85 V at ss, 1.62 V and -20 C, where the nfet is nearly off and the
* pfet carries the body effect of a 0.8 V source. These widths hold it near 45 ohm there,
* well below 130 ohm, because the core and its wiring load the hold node with about 4.5 pF
* and the 50 ohm source already takes 0.22 ns of the 0.5 ns.
XMN VIN TRK VH VSS sky130_fd_pr__nfet_01v8_lvt W=180 L=0.15 ad=52.2 as=52.2 pd=360.58 ps=360.58
XMP VIN TRKB VH VDD sky130_fd_pr__pfet_01v8_lvt W=390 L=0.35 ad=113.1 as=113.1 pd=780.58 ps=780.58

* charge cancelling dummies
* Half-size dummies left a hold step of up to 17 mV, because more than half of the channel
* charge reaches the hold side and TRK and TRKB cross up to 45 ps apart. These widths are
* trimmed against the clock generator's edges into the core; the step stays within 5.3 mV
* from 0.8 V to 1.3 V at the four corners, with its largest bow at fast_cold.
XDN VH TRKB VH VSS sky130_fd_pr__nfet_01v8_lvt W=86 L=0.15 ad=24.94 as=24.94 pd=172.58 ps=172.58
XDP VH TRK VH VDD sky130_fd_pr__pfet_01v8_lvt W=248 L=0.35 ad=71.92 as=71.92 pd=496.58 ps=496.58

* hold capacitor, 0.35 pF
* The pair gates already hold about 4 pF, so a larger capacitor would only slow the settling.
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

.ends th
