# ----------------------------------------------------------------------------
# Makefile   Icarus benches of the loop logic
# ----------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := ../../build/rtl
RTL      := $(wildcard ../../rtl/*.sv)
BENCHES  := decoder filter

.PHONY: all $(BENCHES)

all: $(BENCHES)

$(BENCHES): %: $(BUILD)/%.vvp
	$(VVP) -n $<

$(BUILD)/%.vvp: %_tb.sv $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $< $(RTL)

$(BUILD):
	mkdir -p $@
