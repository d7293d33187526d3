# Tusqo build and checks

SHELL := /bin/bash
.DELETE_ON_ERROR:
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota ccbank bias scnet th clkgen
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= 8

.PHONY: netlist schematics codes plots crossings demo test pytest signoff clean

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* names a missing symbol"; exit 1; }

# Type out the phase generator's delay chain sheet
schematics:
	python3 xschem/gen/gen_clkgen.py

# Rerun the trim bench at tt and take its picks as the code table
TRIM_DIR := build/signoff/tusqo.sim.trim/spec/trim/tt
codes: netlist
	signoff sim signoff/tusqo.toml trim --corner tt -j 1
	cp $(TRIM_DIR)/codes.inc benches/codes.inc
	cp $(TRIM_DIR)/table.csv build/trim_table.csv

# Run every bench once at the crossings of the corner ranges
CROSSINGS := ff_low_hot,sf_low_hot,sf_high_cold,fs_low_hot,fs_high_cold,ss_best_passives,ff_worst_passives
crossings: netlist
	signoff sim signoff/crossings/crossings.toml clktiming dc_gain offset bufferloop loopgain resetloop conversion conversion_nul \
	  --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings -j $(JOBS) 2>&1 | tee build/crossings.log

plots: netlist
	python3 -m tusqo.plots --out doc/plots

demo: netlist
	signoff sim signoff/tusqo.toml conversion --corner tt

pytest:
	@if ls tests/test_*.py >/dev/null 2>&1; then python3 -m pytest -q tests; else echo "no Python tests"; fi

signoff: netlist
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: netlist pytest signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
