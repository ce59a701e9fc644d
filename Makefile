# ==============================================================================
# Makefile -- oricol build targets
# ==============================================================================

BUILD   := build
PDK     ?= $(PDK_ROOT)/sky130A
IVERILOG = iverilog -g2012
YOSYS    = TMPDIR=/tmp yosys

.PHONY: rtl synth seq-bench clean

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
# Self-checking sequencer testbench
# ------------------------------------------------------------------------------
seq-bench: $(BUILD)/sequencer_tb.vvp
	vvp -n $<

$(BUILD)/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv | $(BUILD)
	$(IVERILOG) -o $@ tests/sequencer_tb.sv rtl/sequencer.sv

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)/sequencer.vvp $(BUILD)/sequencer_tb.vvp $(BUILD)/sequencer_gl.* $(BUILD)/synth.log
