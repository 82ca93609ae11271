* Track-and-hold
.subckt th VIN VH TRK TRKB VDD VSS

* transmission gate
* Ron peaks near 0.85 V at ss, 1.62 V and -20 C, where the nfet is nearly off and the
* pfet carries the body effect of a 0.8 V source. These widths hold it near 30 ohm there; a wider switch adds more junction and overlap than it saves,
* well below 130 ohm, because the core loads the hold node with about 5 pF and the 50 ohm
* source already takes 0.25 ns of the 0.5 ns.
XMN VIN TRK VH VSS sky130_fd_pr__nfet_01v8_lvt W=240 L=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58
XMP VIN TRKB VH VDD sky130_fd_pr__pfet_01v8_lvt W=520 L=0.35 ad=150.8 as=150.8 pd=1040.58 ps=1040.58

* charge cancelling dummies
* Half-size dummies left a hold step of up to 17 mV, because more than half of the channel
* charge reaches the hold side and TRK and TRKB cross up to 45 ps apart. These widths are
* trimmed against the clock generator's edges into the core and keep the step within 3.5 mV.
XDN VH TRKB VH VSS sky130_fd_pr__nfet_01v8_lvt W=104 L=0.15 ad=30.16 as=30.16 pd=208.58 ps=208.58
XDP VH TRK VH VDD sky130_fd_pr__pfet_01v8_lvt W=304 L=0.35 ad=88.16 as=88.16 pd=608.58 ps=608.58

* hold capacitor, 0.5 pF
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends th
