XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias_gen injection_core injection_bias ctia sample_hold level_shifter
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := injection_core ctia
CONFIG := signoff/dawnreadout.toml

.PHONY: all netlist rtl sequencer-bench flow layout layout-plots extract build test unit signoff scenes tracking crossings model datasheet-plots datasheet-table clean

all: build

build: netlist rtl layout extract

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# SEQUENCER
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The testbench against the line table, and the kit's OpenROAD flow in
# build/flow, as signoff runs them.
sequencer-bench:
	$(PYTHON) -m dawnreadout.sequencer

flow:
	$(PYTHON) -m dawnreadout.flow

# LAYOUT
# KLayout's Python places the kit's PCells; the GDS is never committed.
layout:
	$(PYTHON_EXE) layout/core.py build/layout $(DRAWN)

# The plots doc/layout_*.png are made here from the built layout.
layout-plots: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/core.py --plot build/layout/$$cell.gds doc/layout_$$cell.png; done

# EXTRACTION
# Magic's netlist of each drawn cell, written by signoff, with its parallel
# fingers merged so that the channel's benches run at schematic speed.
extract: netlist layout
	@mkdir -p build/extracted/merged
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml --to build/extracted && \
	  $(PYTHON) -m dawnreadout.extraction build/extracted/$$cell.spice > build/extracted/merged/$$cell.spice || exit 1; \
	done

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# DESIGN RUNS
scenes: build
	signoff sim $(CONFIG) scene --corner typical

# The tracking deck carries no models: typical models at 50 C are put in
# front of it here, as signoff does for its own runs.
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
tracking: build/tracking/tracking.log
	@grep " = " $<

build/tracking/tracking.log: benches/tracking.sp build/netlist/injection_core.spice
	@mkdir -p $(@D)
	head -n 1 benches/tracking.sp > build/tracking/run.sp
	printf '.lib $(MODELS)/models/cornerMOShv.lib mos_tt\n.lib $(MODELS)/models/cornerRES.lib res_typ\n.lib $(MODELS)/models/cornerCAP.lib cap_typ\n.temp 50\n.param vdd=3.3\n.include ../netlist/injection_core.spice\n' >> build/tracking/run.sp
	tail -n +2 benches/tracking.sp >> build/tracking/run.sp
	printf 'osdi $(MODELS)/osdi/psp103.osdi\nosdi $(MODELS)/osdi/r3_cmc.osdi\n' > build/tracking/.spiceinit
	cd build/tracking && ngspice -b run.sp > tracking.log

# Each block's shortest bench at the crossings of the specification's ranges;
# the results are kept in doc/design_notes.rst.
crossings: build
	signoff sim benches/crossings.toml startup tracking loop gain -j 4 --out build/crossings

# MODEL AND DATASHEET
# The model bench at one corner (make model CORNER=slow_cold): block runs,
# the whole channel against the model, and the trim of 1000 pairs.
CORNER ?= typical
model: build
	signoff sim $(CONFIG) model --corner $(CORNER)

# The datasheet's curves doc/output_vs_scene.png, doc/inl.png,
# doc/pedestal_histogram.png and doc/netd_vs_ambient.png are generated here:
# the model bench at typical, then the netd bench from 0 to 50 C.
MODEL_RUN := build/signoff/dawnreadout.sim.model/spec/model/typical
NETD_VALUES := build/signoff/dawnreadout.sim.netd/spec/values.csv
datasheet-plots: build
	signoff sim $(CONFIG) model --corner typical
	signoff sim $(CONFIG) netd --corner typical --at temp=0,10,20,30,40,50
	$(PYTHON) -m dawnreadout.plots $(MODEL_RUN) $(NETD_VALUES) doc

# doc/characteristics.rst from the spec/values.csv of the last whole run
# (make datasheet-table RUN="the CI run at commit abc1234"). The old table is
# kept when the generator writes nothing, and a table with rows not measured
# is written but fails the target.
VALUES := build/signoff/dawnreadout/spec/values.csv
RUN ?= the last signoff run in build/
datasheet-table:
	@mkdir -p build; status=0; $(PYTHON) -m dawnreadout.datasheet_table $(VALUES) "$(RUN)" > build/characteristics.rst || status=$$?; \
	if [ -s build/characteristics.rst ]; then mv build/characteristics.rst doc/characteristics.rst; fi; exit $$status

clean:
	rm -rf build
