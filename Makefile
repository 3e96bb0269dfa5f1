# Pipwake build, tests and benches
VENV     = $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   = signoff/pipwake.toml
CELLS    = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
B ?= lock
C ?= typical

# the main job: the loop at typical and its lock plot
.DEFAULT_GOAL := all

.PHONY: all setup netlist test pytest signoff bench acquire pending clean

# the tools (ngspice, xschem, signoff) come with the machine; Python packages go in a venv
setup:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt

all: netlist
	signoff sim $(CONFIG) lock --corner typical
	$(PYTHON) benches/plots.py lock

netlist: $(NETLISTS)

# xschem wants a ~/.xschem folder and an in-memory undo when several start at once
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

test: netlist pytest signoff pending

bench: netlist
	signoff sim $(CONFIG) $(B) --corner $(C)

# the helper's own acquisition from the preset: over an hour a corner, so outside CI
acquire: netlist
	signoff sim benches/acquire.toml acquire --corner $(C) --out build/signoff/acquire_$(C)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
