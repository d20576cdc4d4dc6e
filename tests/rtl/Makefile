# ----------------------------------------------------------------------------
# Makefile   Icarus benches of the loop logic
# ----------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := ../../build/rtl
RTL      := $(wildcard ../../rtl/*.sv)
BENCHES  := decoder filter cosim loop
WRAPPER  := ../../benches/cosim/ctrl_cosim.sv

.PHONY: all $(BENCHES)

all: $(BENCHES)

$(BENCHES): %: $(BUILD)/%.vvp
	$(VVP) -n $<

$(BUILD)/%.vvp: %_tb.sv $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $< $(RTL)

$(BUILD)/loop.vvp: loop_tb.sv ring_plant.sv $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $< ring_plant.sv $(RTL)

$(BUILD)/cosim.vvp: cosim_tb.sv $(WRAPPER) $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $< $(WRAPPER) $(RTL)

$(BUILD):
	mkdir -p $@
