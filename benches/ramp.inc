* Ramp stimulus and readout
* Sample edges are at (k + 0.5) periods. Edges 0 to 19 settle at the centre of code 56 (1.241 V).
* The latency markers step to the centre of code 8 (0.866 V) between edges 19 and 20 and back to
* code 56 between edges 23 and 24: each step is 1.5 fold cycles, so that all sixteen fine
* comparators change and a slow fine path cannot pass on the coarse comparators alone.
* The input then falls to 0.795 V and the ramp samples are edges 32 to 159, 0.51 LSB apart.

Vin vin_src 0 PWL(0 1.241406 {19.6*period} 1.241406 {19.6*period+100p} 0.866406
+ {23.6*period} 0.866406 {23.6*period+100p} 1.241406
+ {27.6*period} 1.241406 {27.6*period+100p} 0.795
+ {32.5*period} 0.795 {159.5*period} 1.305)

.control
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over) v(vdd)
+ i(vvdd) i(vvreft) i(vvrefb) i(viref)
* the record runs five cycles past the last ramp sample, so that a late word is still read
let tstop = 164.5 * $period
let tstep = $period / 100
tran $&tstep $&tstop

* measure power over the ramp
let from = 32.5 * $period
let to = 159.5 * $period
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
echo "marker_edges 20 24" >> setup.txt
echo "marker_codes 8 56" >> setup.txt
echo "marker_tolerance 1" >> setup.txt
echo "ramp_first_edge 32" >> setup.txt
echo "ramp_samples 128" >> setup.txt
.endc
