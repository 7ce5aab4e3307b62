# ============================================================================
# logic.mk  Sequencer cosimulation image and logic bench
# ============================================================================

COSIM_VVP := build/rtl/sequencer_cosim.vvp
COSIM_SRC := rtl/sequencer_cosim.sv rtl/sequencer.sv rtl/rf_correction.svh

.PHONY: cosim logic

cosim: $(COSIM_VVP)

# The wrapper goes first so that its timescale reaches the sequencer.
$(COSIM_VVP): $(COSIM_SRC)
	mkdir -p $(dir $@)
	iverilog -g2012 -grelative-include -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

logic:
	python3 benches/logic.py
