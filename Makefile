# ----------------------------------------------------------------------------
# Makefile    build, simulate and sign off tobra-drive
# ----------------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG     ?= iverilog
SIGNOFF      ?= signoff
CONFIG       := signoff/tobra_drive.toml
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER       ?= tt

BENCHES      := loop step closed mismatch noise hiz bias m5leak wake toggle macro supply model

PYTHON_EXE   ?= python3
VENV         := build/venv
PYTHON       := $(VENV)/bin/python

CROSSINGS        := ss_cold_low ff_hot_1v62 ff_hot_1v62_high ss_hot_low ff_cold_high \
                    sf_cold sf_hot fs_cold fs_hot_low
CROSSING_BENCHES := bias loop step hiz wake
DRAWN_BENCHES    := bias loop step hiz wake

.PHONY: all build rtl gds macro-gds venv picture plots characteristics run test crossings crossings-drawn clean noise-split $(BENCHES) \
        flow sequencer-spice lef extracted wires antenna

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: venv rtl gds flow sequencer-spice macro-gds lef

rtl: build/rtl/tobra_seq.vvp

venv: $(VENV)/installed

gds: build/gds/tobra_amp.gds build/gds/tobra_bias.gds

# Kit cells come in as libraries, so only the clock gate is elaborated
build/rtl/tobra_seq.vvp: rtl/tobra_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tobra_seq -o $@ \
	    -l $(CELL_VERILOG)/primitives.v -l $(CELL_VERILOG)/sky130_fd_sc_hd.v $<

# ----------------------------------------------------------------------------
# Sequencer through ORFS, and its routed netlist as kit-cell SPICE
# ----------------------------------------------------------------------------

FLOW_RESULT  := build/flow/results/sky130hd/tobra_seq/base
FLOW_SOURCES := rtl/tobra_seq.sv flow/run.sh flow/config.mk flow/tobra_seq.sdc \
                flow/post_cts.tcl flow/keep_buffers.tcl flow/pdn.tcl flow/pins.tcl

flow: $(FLOW_RESULT)/6_final.odb

sequencer-spice: build/flow/tobra_seq.spice

$(FLOW_RESULT)/6_final.odb: $(FLOW_SOURCES)
	flow/run.sh build/flow

build/flow/tobra_seq.spice: flow/netlist_to_spice.py $(FLOW_RESULT)/6_final.odb
	$(PYTHON_EXE) $< $(FLOW_RESULT)/6_final.v $(FLOW_RESULT)/6_final.def $@

# ----------------------------------------------------------------------------
# Whole macro from the two blocks and the routed sequencer
# ----------------------------------------------------------------------------

macro-gds: build/gds/tobra_drive.gds

# The flow's GDS and DEF are taken as they stand, so a rebuild of the macro
# alone (make -W layout/tobra_drive.py macro-gds) never reruns the flow
build/gds/tobra_drive.gds: layout/tobra_drive.py layout/primitives.py \
                           build/gds/tobra_amp.gds build/gds/tobra_bias.gds \
                           $(FLOW_RESULT)/6_final.gds $(FLOW_RESULT)/6_final.def
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) $< $@

# ----------------------------------------------------------------------------
# Python packages of the model and plots
# ----------------------------------------------------------------------------

# The interpreter of PYTHON_EXE, so the venv needs no HOME of its own
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(PYTHON_EXE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check \
	    -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Layouts of the amplifier core and the bias reference
# ----------------------------------------------------------------------------

build/gds/%.gds: layout/%.py layout/primitives.py
	$(PYTHON_EXE) $< $@

picture: doc/tobra_amp_layout.png doc/tobra_bias_layout.png doc/tobra_drive_layout.png

doc/%_layout.png: build/gds/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $* $@

# ----------------------------------------------------------------------------
# Views of the whole macro
# ----------------------------------------------------------------------------

lef: build/lef/tobra_drive.lef

build/lef/%.lef: build/gds/%.gds layout/write_lef.py layout/magic_batch.py
	$(PYTHON_EXE) layout/write_lef.py $< $@

# The drawn macro's netlist, sequencer flattened (build/extracted/tobra_drive.spice)
extracted: build
	$(SIGNOFF) extract signoff/tobra_macro.toml tobra_drive

# Top-level wire loads of the whole-macro benches, from the drawn macro's
# extraction less the blocks' own; the file is committed, so this stays
# outside CI
wires: extracted
	$(SIGNOFF) extract $(CONFIG) tobra_amp tobra_bias
	$(PYTHON_EXE) bench/top_wires.py

# Magic's antenna check of one layout (make antenna ANTENNA_CELL=tobra_amp)
ANTENNA_CELL ?= tobra_drive

antenna: build/gds/$(ANTENNA_CELL).gds
	$(PYTHON_EXE) bench/antenna.py $<

# ----------------------------------------------------------------------------
# Datasheet plots, outside CI, one run at a time
# ----------------------------------------------------------------------------

plots: build
	$(PYTHON) doc/plots.py $(if $(SCHEMATIC),--schematic)

# ----------------------------------------------------------------------------
# Characteristics in both load ranges, outside CI, one run at a time
# ----------------------------------------------------------------------------

# SCHEMATIC=1 simulates the schematic of both blocks (build/characteristics)
characteristics: build
	$(PYTHON) doc/characteristics.py $(if $(SCHEMATIC),--schematic)

# ----------------------------------------------------------------------------
# Whole macro at typical
# ----------------------------------------------------------------------------

run: build
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

# ----------------------------------------------------------------------------
# Sign-off, as CI runs it
# ----------------------------------------------------------------------------

test: build model-test
	@for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Pending list (signoff/pending)"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Crossings, outside CI, one run at a time (build/crossings/CORNER.BENCH.log)
# ----------------------------------------------------------------------------

# Arguments: configuration, benches, log suffix
define run_crossings
	mkdir -p build/crossings
	@status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in $(2); do \
	        log=build/crossings/$$corner.$$bench$(3).log; \
	        $(SIGNOFF) sim $(1) $$bench --corner $$corner > $$log 2>&1 \
	            || status=1; \
	        cat $$log; \
	    done; \
	done; \
	exit $$status
endef

crossings: build
	$(call run_crossings,bench/crossings.toml,$(CROSSING_BENCHES),)

# The crossings again, on both extracted blocks
crossings-drawn: build
	$(call run_crossings,bench/crossings_drawn.toml,$(DRAWN_BENCHES),.drawn)

# ----------------------------------------------------------------------------
# One bench at one corner (make step CORNER=ss_hot)
# ----------------------------------------------------------------------------

$(BENCHES): build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# Noise of each amplifier device, on the schematic only
# ----------------------------------------------------------------------------

noise-split:
	$(SIGNOFF) sim bench/split.toml noise_split --corner $(CORNER) --schematic

# ----------------------------------------------------------------------------
# Model of errors and noise (unit tests in CI, long records outside it)
# ----------------------------------------------------------------------------

RECORD_CORNER := ss_cold
RECORD_RUN    := build/signoff/tobra_drive.sim.model/spec/model/$(RECORD_CORNER)
MISMATCH_RUN  := build/signoff/tobra_drive.sim.mismatch/spec/mismatch
RECORD_SEED   := 1

.PHONY: model-test record-parameters record-settling record-offset record-trim

model-test: venv
	OMP_NUM_THREADS=1 $(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# One model-bench run at RECORD_CORNER gives the parameters of both records
record-parameters: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(RECORD_CORNER)

record-settling: record-parameters
	OMP_NUM_THREADS=1 $(PYTHON) model/tobra_records.py settling $(RECORD_RUN) \
	    10000 $(RECORD_SEED)

record-offset: record-parameters
	$(SIGNOFF) sim $(CONFIG) mismatch --corner ss_cold --samples 40 -j 1
	OMP_NUM_THREADS=1 $(PYTHON) model/tobra_records.py offset $(RECORD_RUN) \
	    $(MISMATCH_RUN) 100000 $(RECORD_SEED)

# ----------------------------------------------------------------------------
# Trim record, outside CI, one run at a time (build/records/trim/CORNER)
# ----------------------------------------------------------------------------

TRIM_RECORD  := build/records/trim
TRIM_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
TRIM_AT      := --at temp=27 --at vdd=1.8
SIM_RUNS     := build/signoff/tobra_drive.sim

# Each corner's sweep and model parameters, at its own supply and
# temperature and at the trim conditions, and its 40 searches. Every
# signoff sim empties its run folder, so each result is copied out first.
record-trim: build
	@set -e; \
	for corner in $(TRIM_CORNERS); do \
	    record=$(TRIM_RECORD)/$$corner; \
	    rm -rf $$record; mkdir -p $$record; \
	    $(SIGNOFF) sim $(CONFIG) trim_sweep --corner $$corner -j 1; \
	    cp $(SIM_RUNS).trim_sweep/spec/trim_sweep/$$corner/run.log $$record/sweep_corner.log; \
	    $(SIGNOFF) sim $(CONFIG) trim_sweep --corner $$corner $(TRIM_AT) -j 1; \
	    cp $(SIM_RUNS).trim_sweep/spec/trim_sweep/$${corner}_temp_*/run.log $$record/sweep_trim.log; \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner -j 1; \
	    cp $(SIM_RUNS).model/spec/model/$$corner/parameters_1v15.toml $$record/parameters_corner.toml; \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner $(TRIM_AT) -j 1; \
	    cp $(SIM_RUNS).model/spec/model/$${corner}_temp_*/parameters_1v15.toml $$record/parameters_trim.toml; \
	    $(SIGNOFF) sim $(CONFIG) trim_search --corner $$corner --samples 40 -j 1; \
	    for log in $(SIM_RUNS).trim_search/spec/trim_search/$${corner}_sample_*/command.log; do \
	        sample=$$(basename $$(dirname $$log)); \
	        cp $$log $$record/search_$${sample##*_sample_}.log; \
	    done; \
	done
	OMP_NUM_THREADS=1 $(PYTHON) model/tobra_records.py trim $(TRIM_RECORD) 100000 $(RECORD_SEED)
	OMP_NUM_THREADS=1 $(PYTHON) doc/trim_plots.py

clean:
	rm -rf build
