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

# the main job: every block measured at typical, the model fitted, and its cold start with the logic
.DEFAULT_GOAL := all

.PHONY: all setup netlist test pytest signoff bench acquire lock pending clean logic cosim logic-bench

# the tools (ngspice, xschem, signoff) come with the machine; Python packages go in a venv
setup:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt

MODEL_RUN = build/signoff/pipwake.sim.model/spec/model/typical

all: netlist
	signoff sim $(CONFIG) model --corner typical
	$(PYTHON) model/corner.py plot cold $(MODEL_RUN)/cold_7g75.csv doc/plots/cold_start.png \
	  'cold start at 7.75 GHz, typical: model with the logic (bench model)'

# the whole transistor loop, ten REF cycles either side of its equilibrium, and its plot
lock: netlist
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

# the control logic: lint, synthesis without latches, reset test and unit testbench, in seconds
LOGIC_RTL = $(wildcard rtl/*.sv)
logic:
	@mkdir -p build/logic
	verilator --lint-only -Wall -Irtl --top-module pipwake_logic $(LOGIC_RTL)
	yosys -q -l build/logic/yosys.log -p 'read_slang $(LOGIC_RTL) --top pipwake_logic; synth -top pipwake_logic; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*'
	iverilog -g2012 -o build/logic/reset.vvp -s logic_reset_tb $(LOGIC_RTL) tests/cases/logic_reset_tb.sv
	vvp -n build/logic/reset.vvp | grep '^reset_unknowns = 0$$'
	iverilog -g2012 -o build/logic/bench.vvp -s logic_tb $(LOGIC_RTL) tests/cases/logic_tb.sv
	vvp -n build/logic/bench.vvp | tee build/logic/bench.log | grep -E '^(case|logic)'
	@grep -q '^logic.failures = 0$$' build/logic/bench.log

# the logic and its d_cosim wrapper as a library for the model (ngspice vlnggen, one thread)
cosim:
	$(PYTHON) -c 'from model import timedomain; print(timedomain.build_logic())'

# the logic closed around the model in seven cases, and the reset test: about 6 CPU minutes
logic-bench:
	signoff sim $(CONFIG) logic

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
