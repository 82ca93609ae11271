# Encoder constraints

current_design encoder

# Define the 100 MHz clock
create_clock -name clk -period 10.0 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# Start the comparator word 3.5 ns after the clock edge, which is the strobe. Some SR latches
# change more than 3.5 ns after the strobe, which this delay does not cover. They hold until the boost latch
# fires at least 0.6 ns after the next strobe, so the earliest change comes 0.6 ns after the edge.
# Their output inverters (0.84 um and 1.68 um) are a little stronger than inv_1.
set comparator_inputs [get_ports {fine[*] coarse[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $comparator_inputs
set_input_delay -max 3.5 -clock clk $comparator_inputs
set_input_delay -min 0.6 -clock clk $comparator_inputs

# Time the reset release like the comparator word
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports rst_n]
set_input_delay -max 3.5 -clock clk [get_ports rst_n]
set_input_delay -min 0.6 -clock clk [get_ports rst_n]

# Constrain the outputs
set word_outputs [get_ports {dout[*] under over}]
set_output_delay -max 2.0 -clock clk $word_outputs
set_output_delay -min 0.0 -clock clk $word_outputs
set_load 0.01 $word_outputs

# Derate cells and nets by 5 % at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
