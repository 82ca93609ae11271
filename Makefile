# Orrfoldsense build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RTL := rtl/encoder.sv
COSIM := rtl/encoder_cosim.sv
MODEL := model/orrfoldsense_model.sv model/model_tb.sv

.PHONY: all build test demo signoff budget crossed speed-change slow-steps layout layout-plot plots encoder-flow encoder-sim clean

all: build

# Build the encoder for the decks, lint it and the model, and draw the core
build: build/encoder.vvp build/encoder.lint build/model/model_tb.vvp build/model/model.lint build/layout/core.gds build/layout/core_merged.spice

build/encoder.vvp: $(RTL) $(COSIM)
	@mkdir -p build
	iverilog -g2012 -Wall -s encoder_cosim -o $@ $(COSIM) $(RTL)

build/encoder.lint: $(RTL)
	@mkdir -p build
	verilator --lint-only -Wall $(RTL)
	@touch $@

# Real-number model under Icarus Verilog, and its Verilator lint
build/model/model_tb.vvp: $(MODEL) $(RTL)
	@mkdir -p build/model
	iverilog -g2012 -s model_tb -o $@ $(MODEL) $(RTL)

build/model/model.lint: $(MODEL) $(RTL)
	@mkdir -p build/model
	verilator --lint-only --timing --no-sched-zero-delay --top-module model_tb $(MODEL) $(RTL)
	@touch $@

build/encoder_tb.vvp: $(RTL) tests/encoder_tb.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s encoder_tb -o $@ tests/encoder_tb.sv $(RTL)

# Run the project's own tests
test: build build/encoder_tb.vvp
	vvp -n build/encoder_tb.vvp
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Run the encoder bench around the model under Icarus Verilog and Verilator
encoder-sim:
	$(PYTHON) benches/encoder_sim.py

# Convert static inputs at the typical corner and print the codes
demo: build
	$(SIGNOFF) sim signoff/orrfoldsense.toml convert --corner typical
	@grep -h 'codes_post: input' build/signoff/orrfoldsense.sim.convert/spec/convert/typical/post.log

# Split the core's crossing error by mismatch group (minutes, not part of CI)
budget:
	$(PYTHON) scripts/budget.py --out doc/budget_table.md

# Run each block's shortest bench at the crossed corners (not part of CI)
crossed:
	$(PYTHON) scripts/crossed_corners.py

# Time the settling after each change of SPEED, once at typical (not part of CI)
# The bench is no sign-off bench, so it runs from a copy of the configuration under build/.
SPEED_CHANGE_RUN := build/signoff/speed_change.sim.speed_change/spec/speed_change/typical
speed-change: build
	@mkdir -p build/scratch
	{ cat signoff/orrfoldsense.toml; printf '\n[[bench]]\nname = "speed_change"\ndeck = "benches/speed_change.sp"\npost = "python3 benches/speed_change_post.py"\nminutes = 120\n'; } > build/scratch/speed_change.toml
	$(SIGNOFF) sim build/scratch/speed_change.toml speed_change --corner typical
	@grep -h 'speed_change_post:\| = ' $(SPEED_CHANGE_RUN)/post.log

# Convert after large downward steps at 25 MS/s at the four corners (not part of CI)
SLOW_STEPS_RUN := build/signoff/slow_steps.sim.slow_steps/spec/slow_steps
slow-steps: build
	@mkdir -p build/scratch
	{ cat signoff/orrfoldsense.toml; printf '\n[[bench]]\nname = "slow_steps"\ndeck = "benches/slow_steps.sp"\npost = "python3 benches/codes_post.py"\n'; } > build/scratch/slow_steps.toml
	$(SIGNOFF) sim build/scratch/slow_steps.toml slow_steps --corner typical,slow_cold,slow_hot,fast_cold -j 4
	@grep -H 'codes_post: input' $(SLOW_STEPS_RUN)/*/post.log

# Draw the core from the kit's device generators
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl cells/core.spice cells/folder.spice cells/network.spice
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl < /dev/null
	@test -f $@

# Extract the core and join its fingers again, so the converter benches run at schematic speed
build/layout/core_merged.spice: build/layout/core.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $@

# Picture of the core for the documents
layout-plot: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/core.gds $@

# Datasheet curves from the model and the transistor ramp (minutes, not part of CI)
plots:
	$(PYTHON) scripts/plots.py

# Place and route the encoder with the kit's flow and print its slack and violations
encoder-flow:
	bash scripts/encoder_flow.sh

# Run the whole sign-off on every configuration
signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
