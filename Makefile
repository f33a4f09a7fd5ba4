XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias_gen injection ctia sample_hold level_shifter
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
CONFIG := signoff/dawnreadout.toml

.PHONY: all netlist rtl build test unit signoff scenes tracking clean

all: build

build: netlist rtl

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

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: unit signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# DESIGN RUNS
scenes: build
	signoff sim $(CONFIG) scene --corner typical

tracking: build/tracking/tracking.log
	@grep " = " $<

build/tracking/tracking.log: benches/tracking.sp
	@mkdir -p $(@D)
	cd build/tracking && ngspice -b ../../benches/tracking.sp > tracking.log

clean:
	rm -rf build
