* Ramp stimulus and readout
* Sample edges are at (k + 0.5) periods. Edges 0 to 19 settle at 1.305 V, the step to 0.795 V
* lands between edges 19 and 20 as the latency marker, and the ramp samples are edges 26 to 153.

Vin vin_src 0 PWL(0 1.305 {19.6*period} 1.305 {19.6*period+100p} 0.795
+ {26.5*period} 0.795 {153.5*period} 1.305)

.control
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over) v(vdd)
+ i(vvdd) i(vvreft) i(vvrefb) i(viref)
let tstop = 156.5 * $period
let tstep = $period / 100
tran $&tstep $&tstop

* measure power over the ramp
let from = 26.5 * $period
let to = 153.5 * $period
let supply = -v(vdd) * i(vvdd)
let references = -1.55 * i(vvreft) - 0.55 * i(vvrefb)
let bias = -v(vdd) * i(viref)
meas tran supply_w avg supply from=$&from to=$&to
meas tran references_w avg references from=$&from to=$&to
meas tran bias_w avg bias from=$&from to=$&to
let power_mw = 1000 * (supply_w + references_w + bias_w)
let supply_mw = 1000 * supply_w
let references_mw = 1000 * references_w
echo "power_mw = $&power_mw"
echo "supply_mw = $&supply_mw"
echo "references_mw = $&references_mw"
.endc

.include benches/readout.inc

.control
echo "mode ramp" >> setup.txt
echo "marker_edge 20" >> setup.txt
echo "marker_code 0" >> setup.txt
echo "ramp_first_edge 26" >> setup.txt
echo "ramp_samples 128" >> setup.txt
.endc
