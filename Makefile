# Tusqo build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
.DELETE_ON_ERROR:
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota ccbank bias scnet th clkgen
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= 8
comma := ,

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

# Python steps and command benches run from the project's own environment
# The system python3 is looked up before the environment goes first on PATH.
SYSTEM_PYTHON := $(shell command -v python3)
VENV := build/venv
VENV_READY := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON_EXE := $(CURDIR)/$(VENV)/bin/python3
export PYTHON_EXE

# Drawn blocks, each from its own Magic script
BLOCKS := $(basename $(notdir $(filter-out layout/readout.tcl layout/paint.tcl,$(wildcard layout/*.tcl))))
GDS := $(patsubst %,build/layout/%.gds,$(BLOCKS))
MACRO := build/layout/readout.gds build/layout/tusqo.gds build/layout/tusqo.lef
NO_RESISTOR := scnet

.PHONY: venv netlist blocks layout rules picture schematics codes codes-lp model model-lp curves confirm confirm-macro plots ripple crossings demo test pytest signoff clean

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "no python3 on PATH"; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* names a missing symbol"; exit 1; }

# Draw each block, then add the resistor block layer that Magic leaves off
blocks: $(GDS)

layout: blocks $(MACRO)

build/layout/%.gds: layout/%.tcl layout/paint.tcl layout/extblock.py | $(VENV_READY)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@grep -q '^$*: wrote' build/layout/$*.log || { tail -20 build/layout/$*.log; echo "Magic did not write $*"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(if $(filter $*,$(NO_RESISTOR)),--none) $@

# Assemble the macro from the drawn blocks and write its abstract
$(MACRO) &: layout/readout.tcl layout/paint.tcl $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/readout.tcl < /dev/null > build/layout/readout.log 2>&1 || { tail -20 build/layout/readout.log; exit 1; }
	@grep -q '^readout: wrote .*/tusqo.lef' build/layout/readout.log || { tail -20 build/layout/readout.log; echo "Magic did not write the macro"; exit 1; }

# Measure the substrate-tie distance and the wide-line spacing on every drawn block and on the macro
rules: layout
	@status=0; for gds in $(GDS) $(filter %.gds,$(MACRO)); do $(PYTHON_EXE) layout/rules.py $$gds || status=1; done; exit $$status

# Draw the layout pictures for the datasheet
picture: layout
	$(PYTHON_EXE) layout/picture.py --top tusqo build/layout/tusqo.gds doc/plots/tusqo_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds doc/plots/core_layout.png
	@for block in $(filter-out core,$(BLOCKS)); do \
	  $(PYTHON_EXE) layout/picture.py --width 400 build/layout/$$block.gds doc/plots/$${block}_layout.png || exit 1; \
	done

# Type out the phase generator's delay chain sheet
schematics: | $(VENV_READY)
	python3 xschem/gen/gen_clkgen.py

# Rerun the trim bench at tt and take its picks as the code table
TRIM_DIR := build/signoff/tusqo.sim.trim/spec/trim/tt
codes: netlist layout | $(VENV_READY)
	signoff sim signoff/tusqo.toml trim --corner tt -j 1
	cp $(TRIM_DIR)/codes.inc benches/codes.inc
	cp $(TRIM_DIR)/table.csv build/trim_table.csv

# Rerun the trim bench at tt with lp high and take its picks as the low-power code table
# The sim's own row compares them with codes.inc and fails where they differ, which is allowed here.
TRIM_LP_DIR := build/signoff/tusqo.sim.trim_lp/spec/trim/tt_lp_1.0
codes-lp: netlist layout | $(VENV_READY)
	-signoff sim signoff/tusqo.toml trim --corner tt --at lp=1 -j 1 --out build/signoff/tusqo.sim.trim_lp 2>&1 | tee build/codes_lp.log
	@test -f $(TRIM_LP_DIR)/codes.inc || { echo "the trim with lp high wrote no code table, see $(TRIM_LP_DIR)/command.log"; exit 1; }
	cp $(TRIM_LP_DIR)/codes.inc benches/codes_lp.inc
	cp $(TRIM_LP_DIR)/table.csv build/trim_table_lp.csv
	@grep -h '^[148]p: \(picked\|window\)' $(TRIM_LP_DIR)/command.log

# Run every bench once at the crossings of the corner ranges
CROSSINGS := ff_low_hot,sf_low_hot,sf_high_cold,fs_low_hot,fs_high_cold,ss_best_passives,ff_worst_passives
crossings: netlist layout | $(VENV_READY)
	signoff sim signoff/crossings/crossings.toml clktiming dc_gain offset bufferloop loopgain resetloop conversion conversion_nul residue \
	  --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings -j $(JOBS) 2>&1 | tee build/crossings.log

# Run the model bench at every corner, which leaves each corner's parameters for the model's command
# The sim judges every row at every corner it runs, where the sign-off judges model_codes at tt alone
# and lists model_agreement_edges as open, so a miss is allowed here and each corner's run is checked
# to have finished instead.
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
MODEL_DIR := build/signoff/tusqo.sim.model/spec/model
model: netlist layout | $(VENV_READY)
	-signoff sim signoff/tusqo.toml model --corner $(CORNERS) -j $(JOBS) 2>&1 | tee build/model.log
	@for corner in $(subst $(comma), ,$(CORNERS)); do \
	  test -f $(MODEL_DIR)/$$corner/params.json && grep -q '^model_codes_changed = ' $(MODEL_DIR)/$$corner/command.log \
	    || { echo "the model bench did not finish at $$corner, see $(MODEL_DIR)/$$corner/command.log"; exit 1; }; \
	done

# Run the model bench with lp high, which leaves the low-power parameters for python3 -m tusqo.code CX --lp
MODEL_LP_OUT := build/signoff/tusqo.sim.model_lp
model-lp: netlist layout | $(VENV_READY)
	-signoff sim signoff/tusqo.toml model --corner $(CORNERS) --at lp=1 -j $(JOBS) --out $(MODEL_LP_OUT) 2>&1 | tee build/model_lp.log
	@for corner in $(subst $(comma), ,$(CORNERS)); do \
	  folder=$(MODEL_LP_OUT)/spec/model/$${corner}_lp_1.0; \
	  test -f $$folder/params.json && grep -q '^model_codes_changed = ' $$folder/command.log \
	    || { echo "the model bench with lp high did not finish at $$corner, see $$folder/command.log"; exit 1; }; \
	done

# Run three conversions of the 8 pF sensor with 10 mV of ripple on vdd, in both power modes
RIPPLE_CORNERS := tt,ff_hot
ripple: netlist layout | $(VENV_READY)
	signoff sim signoff/ripple/ripple.toml ripple --corner $(RIPPLE_CORNERS) --at ripple_hz=100k,1meg,10meg --at lp=0,1 \
	  -j $(JOBS) 2>&1 | tee build/ripple.log

# Draw the model's settling against Cx for every code and corner, and write the code ranges at tt
curves: | $(VENV_READY)
	python3 -m tusqo.curves --runs $(MODEL_DIR) --ranges benches/code_ranges.csv --ranges-no-pad benches/code_ranges_no_pad.csv --out doc/plots 2>&1 | tee build/curves.log

# Run sensors between the table values on their model codes, on transistors at every corner
# The record is written also when a row misses, and the target then fails with the sim's status.
confirm: netlist layout | $(VENV_READY)
	status=0; signoff sim signoff/confirm/confirm.toml confirm --corner $(CORNERS) -j $(JOBS) 2>&1 | tee build/confirm.log || status=$$?; \
	python3 -m tusqo.confirm --record build/signoff/tusqo.sim.confirm/spec/confirm doc/confirm.md \
	  --model-runs build/signoff/tusqo.sim.confirm/spec/confirm && exit $$status

# Rerun the same sensors on the macro's full extraction at three corners
MACRO_CORNERS := tt,ss_hot,ff_cold
confirm-macro: netlist layout | $(VENV_READY)
	signoff sim signoff/confirm/confirm_macro.toml confirm --corner $(MACRO_CORNERS) -j $(JOBS) 2>&1 | tee build/confirm_macro.log
	python3 -m tusqo.confirm --record build/signoff/readout.sim.confirm/spec/confirm doc/confirm_macro.md --model-runs $(MODEL_DIR) \
	  --corners $(MACRO_CORNERS) --run confirm-macro --jobs $(JOBS)

plots: netlist layout | $(VENV_READY)
	signoff sim signoff/plots/plots.toml plots --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(JOBS)
	python3 -m tusqo.plots --merge build/plots --out doc/plots

demo: netlist layout | $(VENV_READY)
	signoff sim signoff/tusqo.toml conversion --corner tt

pytest: | $(VENV_READY)
	@if ls tests/test_*.py >/dev/null 2>&1; then python3 -m pytest -q tests; else echo "no Python tests"; fi

signoff: netlist layout | $(VENV_READY)
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: netlist layout rules pytest signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
