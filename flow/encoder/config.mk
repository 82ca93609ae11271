# Encoder on sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/encoder.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/encoder/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both ends of 1.62 V to 1.98 V and -20 C to 100 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesize against the slow library, which sets the timing. The platform assigns
# LIB_FILES after this file, so the override is needed.
override export LIB_FILES := $(SLOW_LIB_FILES)

# Use ABC's area script. On this logic its netlist had 0.5 ns more setup slack at the
# slow corner than the speed script's.
export ABC_AREA = 1

# Leave out every cell family whose fastest drive takes over 0.5 ns in the slow library
# (0.15 ns input slew, 5 fF load), because the logic before the register has 3 ns
SLOW_FAMILIES = a2111o a2111oi a211o a211oi a221o a221oi a222oi a22o a2bb2o a311o a311oi \
    a31o a32o a41o and4b and4bb fa fah ha maj3 mux2 mux4 nor4 nor4b nor4bb o2111a o211a o21ba \
    o221a o22a o2bb2a o311a o311ai o31a o31ai o32a o32ai o41a o41ai or2 or2b or3 or3b or4 or4b \
    or4bb xnor3 xor3
export DONT_USE_CELLS = $(foreach family,$(SLOW_FAMILIES),sky130_fd_sc_hd__$(family)_*)

# Map the coarse count to gates as well, because the adder map places full adders whatever
# the list above says
export ADDER_MAP_FILE :=

# Buffer the ports with plain buffers, which repair can size, in place of the clock delay
# buffers that the flow picks by itself
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Keep the die small
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# Repair with margin
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
