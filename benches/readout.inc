* Output word readout
* Writes the clock and the output word for codes_post.py, after the deck's transient.

.control
let vdd_level = v(vdd)[0]
echo "vdd $&vdd_level" > setup.txt
echo "period $period" >> setup.txt
linearize v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over)
wrdata wave.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over)
.endc
