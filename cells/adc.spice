* Converter top level
* adc_analog holds every analog block and ends at the comparator outputs and the encoder clock;
* adc adds the encoder, which the testbenches co-simulate in Icarus Verilog through d_cosim.

.subckt adc_analog VIN VREFT VREFB IREF CLK SPEED AVG_EN FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 ECLK VDD VSS

* clocks and bias
Xclockgen CLK SPEED TRK TRKB ECLK EQ EQB BOOST FEQ FEQB VDD VSS clockgen
Xbias IREF SPEED AVG_EN NBT PICC PICCC PCM PCAS VCL VDD VSS bias

* track-and-hold
Xth VIN VH TRK TRKB VDD VSS th

* reference ladder
Xladder VREFB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VREFT VSS ladder

* folders and network
Xcore VH VREFB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 AVG_EN FEQ FEQB NBT PCM PCAS
+ O0P O0N O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N O6P O6N O7P O7N O8P O8N O9P O9N O10P O10N O11P O11N O12P O12N O13P O13N O14P O14N O15P O15N VDD VSS core

* coarse pairs at 16, 32 and 48 LSB
Xcoarse0 VH T12 NBT C0P C0N VDD VSS coarse_pair
Xcoarse1 VH T16 NBT C1P C1N VDD VSS coarse_pair
Xcoarse2 VH T20 NBT C2P C2N VDD VSS coarse_pair

* fine comparators
Xfine0 O0P O0N EQ EQB BOOST PICC VCL FINE0 VDD VSS comparator
Xfine1 O1P O1N EQ EQB BOOST PICC VCL FINE1 VDD VSS comparator
Xfine2 O2P O2N EQ EQB BOOST PICC VCL FINE2 VDD VSS comparator
Xfine3 O3P O3N EQ EQB BOOST PICC VCL FINE3 VDD VSS comparator
Xfine4 O4P O4N EQ EQB BOOST PICC VCL FINE4 VDD VSS comparator
Xfine5 O5P O5N EQ EQB BOOST PICC VCL FINE5 VDD VSS comparator
Xfine6 O6P O6N EQ EQB BOOST PICC VCL FINE6 VDD VSS comparator
Xfine7 O7P O7N EQ EQB BOOST PICC VCL FINE7 VDD VSS comparator
Xfine8 O8P O8N EQ EQB BOOST PICC VCL FINE8 VDD VSS comparator
Xfine9 O9P O9N EQ EQB BOOST PICC VCL FINE9 VDD VSS comparator
Xfine10 O10P O10N EQ EQB BOOST PICC VCL FINE10 VDD VSS comparator
Xfine11 O11P O11N EQ EQB BOOST PICC VCL FINE11 VDD VSS comparator
Xfine12 O12P O12N EQ EQB BOOST PICC VCL FINE12 VDD VSS comparator
Xfine13 O13P O13N EQ EQB BOOST PICC VCL FINE13 VDD VSS comparator
Xfine14 O14P O14N EQ EQB BOOST PICC VCL FINE14 VDD VSS comparator
Xfine15 O15P O15N EQ EQB BOOST PICC VCL FINE15 VDD VSS comparator

* coarse comparators
Xcoarse_cmp0 C0P C0N EQ EQB BOOST PICCC VCL COARSE0 VDD VSS comparator
Xcoarse_cmp1 C1P C1N EQ EQB BOOST PICCC VCL COARSE1 VDD VSS comparator
Xcoarse_cmp2 C2P C2N EQ EQB BOOST PICCC VCL COARSE2 VDD VSS comparator

* estimated wire loads
Cw_FINE0 FINE0 VSS 5f
Cw_FINE1 FINE1 VSS 5f
Cw_FINE2 FINE2 VSS 5f
Cw_FINE3 FINE3 VSS 5f
Cw_FINE4 FINE4 VSS 5f
Cw_FINE5 FINE5 VSS 5f
Cw_FINE6 FINE6 VSS 5f
Cw_FINE7 FINE7 VSS 5f
Cw_FINE8 FINE8 VSS 5f
Cw_FINE9 FINE9 VSS 5f
Cw_FINE10 FINE10 VSS 5f
Cw_FINE11 FINE11 VSS 5f
Cw_FINE12 FINE12 VSS 5f
Cw_FINE13 FINE13 VSS 5f
Cw_FINE14 FINE14 VSS 5f
Cw_FINE15 FINE15 VSS 5f
Cw_COARSE0 COARSE0 VSS 5f
Cw_COARSE1 COARSE1 VSS 5f
Cw_COARSE2 COARSE2 VSS 5f
Cw_ECLK ECLK VSS 20f

.ends adc_analog

.subckt adc VIN VREFT VREFB IREF CLK SPEED AVG_EN RST_N D0 D1 D2 D3 D4 D5 UNDER OVER VDD VSS

Xanalog VIN VREFT VREFB IREF CLK SPEED AVG_EN FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 ECLK VDD VSS adc_analog

* encoder, co-simulated in Icarus Verilog
* The bridges carry explicit delays, because XSPICE otherwise adds 1 ns to each.
Ato_logic [ECLK RST_N FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 COARSE0 COARSE1 COARSE2]
+ [ECLK_D RST_N_D FINE0_D FINE1_D FINE2_D FINE3_D FINE4_D FINE5_D FINE6_D FINE7_D FINE8_D FINE9_D FINE10_D FINE11_D FINE12_D FINE13_D FINE14_D FINE15_D COARSE0_D COARSE1_D COARSE2_D] logic_in
Aencoder [ECLK_D RST_N_D FINE0_D FINE1_D FINE2_D FINE3_D FINE4_D FINE5_D FINE6_D FINE7_D FINE8_D FINE9_D FINE10_D FINE11_D FINE12_D FINE13_D FINE14_D FINE15_D COARSE0_D COARSE1_D COARSE2_D]
+ [D0_D D1_D D2_D D3_D D4_D D5_D UNDER_D OVER_D] encoder
Ato_pins [D0_D D1_D D2_D D3_D D4_D D5_D UNDER_D OVER_D] [D0 D1 D2 D3 D4 D5 UNDER OVER] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder.vvp"]

.ends adc
