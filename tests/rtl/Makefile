# ----------------------------------------------------------------------------
# Makefile   Icarus benches of the loop logic
# ----------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := ../../build/rtl
RTL      := $(wildcard ../../rtl/*.sv)
CELLS    := $(BUILD)/cells/sg13g2_stdcell.v $(BUILD)/cells/sg13g2_udp.v
BENCHES  := decoder filter cosim loop
WRAPPER  := ../../benches/cosim/ctrl_cosim.sv

.PHONY: all $(BENCHES)

all: $(BENCHES)

$(BENCHES): %: $(BUILD)/%.vvp
	$(VVP) -n $<

$(BUILD)/%.vvp: %_tb.sv $(RTL) $(CELLS) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $< $(RTL) $(CELLS)

$(BUILD)/loop.vvp: loop_tb.sv ring_plant.sv $(RTL) $(CELLS) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $< ring_plant.sv $(RTL) $(CELLS)

$(BUILD)/cosim.vvp: cosim_tb.sv $(WRAPPER) $(RTL) $(CELLS) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $< $(WRAPPER) $(RTL) $(CELLS)

# The kit's cell models, with the copy that Icarus can read, for the clock gate
$(CELLS) &: | $(BUILD)
	cd ../.. && python3 -c "from benches.lib import rtl; rtl.cell_models('build/rtl/cells')"

$(BUILD):
	mkdir -p $@
