# ----------------------------------------------------------------------------
# Makefile    builds the sequencer for the mixed-signal benches
# ----------------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG     ?= iverilog

.PHONY: all rtl clean

all: rtl

rtl: build/rtl/tobra_seq.vvp

# Kit cells come in as libraries, so only the clock gate is elaborated
build/rtl/tobra_seq.vvp: rtl/tobra_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tobra_seq -o $@ \
	    -l $(CELL_VERILOG)/primitives.v -l $(CELL_VERILOG)/sky130_fd_sc_hd.v $<

clean:
	rm -rf build/rtl
