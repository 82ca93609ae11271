* tau

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1

.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice

* Include the model files
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice

* Legacy discrete models (RF, vpp caps, SONOS, and SRAM)
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice


.temp 27
.param vdd=1.8
.include /work/main/cells/ladder.spice
.include /work/main/cells/bias.spice
.include /work/main/cells/core.spice
VDD VDD 0 {vdd}
VT T32 0 1.55
VB T0 0 0.55
IIREF 0 IREF 20u
VSP SPEED 0 {vdd}
VAV AVG_EN 0 {vdd}
VFQ FEQ 0 0
VFB FEQB 0 {vdd}
VOUT OUT 0 1.0
VIN VIN 0 1.05
XL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 0 ladder
XB IREF SPEED AVG_EN NBT PICC PICCC PCM PCAS VDD 0 bias
XC VIN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 AVG_EN FEQ FEQB NBT PCM PCAS OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT OUT VDD 0 core
IAC 0 XC.F0P DC 0 AC 1
.control
ac dec 40 1e5 1e10
let z = abs(v(xc.f0p))
let z0 = z[0]
meas ac f3 when z=z0/1.41421 fall=1
let tau_ns = 1e9/(2*3.14159*f3)
let gm_us = 1e6/z0
let c_pf = tau_ns*gm_us*1e-3
echo "tau_ns $&tau_ns gm_us $&gm_us c_pf $&c_pf"
.endc
.end
