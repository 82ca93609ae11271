* Ramp stimulus and readout
* Sample edges are at (k + 0.5) periods. Edges 0 to 5 settle at the centre of code 56 (1.241 V),
* because the bias nodes settle within three cycles of the operating point and the encoder leaves
* reset after two.
* The latency markers step to the centre of code 8 (0.866 V) between edges 5 and 6 and back to
* code 56 between edges 9 and 10: each step is 1.5 fold cycles, so that all sixteen fine
* comparators change and a slow fine path cannot pass on the coarse comparators alone.
* The input then falls to 0.795 V and the ramp samples are edges 18 to 145, 0.51 LSB apart.

Vin vin_src 0 PWL(0 1.241406 {5.6*period} 1.241406 {5.6*period+100p} 0.866406
+ {9.6*period} 0.866406 {9.6*period+100p} 1.241406
+ {13.6*period} 1.241406 {13.6*period+100p} 0.795
+ {18.5*period} 0.795 {145.5*period} 1.305)

.control
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over) v(vdd)
+ i(vvdd) i(vvreft) i(vvrefb) i(viref)
* the record runs five cycles past the last ramp sample, so that a late word is still read
let tstop = 150.5 * $period
let tstep = $period / 100
* The step limit defaults to tstep, which would force a hundred points a cycle.
let tmax = $period / 20
tran $&tstep $&tstop 0 $&tmax

* measure power over the ramp
let from = 18.5 * $period
let to = 145.5 * $period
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
echo "marker_edges 6 10" >> setup.txt
echo "marker_codes 8 56" >> setup.txt
echo "marker_tolerance 1" >> setup.txt
echo "ramp_first_edge 18" >> setup.txt
echo "ramp_samples 128" >> setup.txt
.endc
