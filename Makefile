# ==============================================================================
# Makefile -- oricol build targets
# ==============================================================================

BUILD   := build
PDK     ?= $(PDK_ROOT)/sky130A
IVERILOG = iverilog -g2012
YOSYS    = TMPDIR=/tmp yosys

.PHONY: all rtl synth layout seq-bench flow flow-test test mismatch crossings wake-compare plots linearity model-params clean

all: rtl synth layout

# ------------------------------------------------------------------------------
# Sequencer RTL for ngspice co-simulation
# ------------------------------------------------------------------------------
rtl: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -o $@ $<

# ------------------------------------------------------------------------------
# Gate-level sequencer, transistor-level SPICE
# ------------------------------------------------------------------------------
synth: $(BUILD)/sequencer_gl.spice

$(BUILD)/sequencer_gl.spice: rtl/sequencer.sv scripts/synth.tcl | $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth.log -c scripts/synth.tcl

# ------------------------------------------------------------------------------
# Drawn core, Magic from the kit's device generators
# ------------------------------------------------------------------------------
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/pga_core.gds

$(BUILD)/layout/pga_core.gds: layout/pga_core.tcl | $(BUILD)
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) layout/pga_core.tcl > $(BUILD)/layout/magic.log 2>&1 < /dev/null
	test -s $@

# ------------------------------------------------------------------------------
# Self-checking sequencer testbench around the channel model
# ------------------------------------------------------------------------------
MODEL = model/channel_model.sv model/phase_model.sv model/bias_model.sv \
        model/pixel_model.sv model/column_model.sv model/pga_model.sv \
        model/cmfb_model.sv

seq-bench: $(BUILD)/sequencer_tb.vvp
	vvp -n $<

$(BUILD)/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv $(MODEL) model/model_params.svh | $(BUILD)
	$(IVERILOG) -I model -o $@ tests/sequencer_tb.sv rtl/sequencer.sv $(MODEL)

# ------------------------------------------------------------------------------
# Sequencer place and route, sky130hd
# ------------------------------------------------------------------------------
flow:
	tclsh scripts/flow.tcl

# ------------------------------------------------------------------------------
# Project tests: measurement scripts, then the flow figure reader on a finished
# flow run, which is made first where the tree has none
# ------------------------------------------------------------------------------
FLOW_RUN := $(BUILD)/flow/results/sky130hd/sequencer/base/6_final.odb

test: | $(FLOW_RUN)
	tclsh tests/run.tcl
	tclsh tests/flow_figures.tcl

$(FLOW_RUN):
	tclsh scripts/flow.tcl

# ------------------------------------------------------------------------------
# Model parameters at tt from the model bench's block runs, extracted core
# ------------------------------------------------------------------------------
MODEL_RUN := $(BUILD)/model-params

model-params: all
	signoff sim signoff/oricol.toml model --corner tt --out $(MODEL_RUN)
	cp $(MODEL_RUN)/spec/model/tt/model_params.svh model/model_params.svh

# ------------------------------------------------------------------------------
# Sweeps outside sign-off: cm under mismatch at ss, ff and the skewed corners
# (sweeps/mismatch.toml), and the channel benches at crossings of the corners
# (sweeps/crossings.toml)
# ------------------------------------------------------------------------------
# SWEEP_OPTIONS=-schematic simulates the schematics in place of the layout.
MISMATCH_JOBS ?= 3
CROSSING_JOBS ?= 3
SWEEP_OPTIONS ?=

mismatch: all
	tclsh scripts/mismatch.tcl -j $(MISMATCH_JOBS) $(SWEEP_OPTIONS)

crossings: all
	tclsh scripts/crossings.tcl -j $(CROSSING_JOBS) $(SWEEP_OPTIONS)

# ------------------------------------------------------------------------------
# Wake with and without the CMFB precharge, and the datasheet's plots
# ------------------------------------------------------------------------------
wake-compare: all
	tclsh scripts/wake_compare.tcl

# gnuplot comes from the distribution where the machine has none
SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

plots: all
	command -v gnuplot > /dev/null || { $(SUDO) apt-get update -qq && $(SUDO) env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	tclsh scripts/plots.tcl

# ------------------------------------------------------------------------------
# Channel transfer from the model, against transistor reads at tt
# ------------------------------------------------------------------------------
LINEARITY_OPTIONS ?=

linearity: all $(BUILD)/linearity.vvp
	command -v gnuplot > /dev/null || { $(SUDO) apt-get update -qq && $(SUDO) env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	tclsh scripts/linearity.tcl $(LINEARITY_OPTIONS)

$(BUILD)/linearity.vvp: benches/model/linearity.sv rtl/sequencer.sv $(MODEL) model/model_params.svh | $(BUILD)
	$(IVERILOG) -I model -o $@ benches/model/linearity.sv rtl/sequencer.sv $(MODEL)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)/sequencer.vvp $(BUILD)/sequencer_tb.vvp $(BUILD)/linearity.vvp $(BUILD)/sequencer_gl.* $(BUILD)/synth.log
