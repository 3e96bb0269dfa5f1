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

.PHONY: all model-run setup netlist test pytest signoff bench acquire lock pending clean logic cosim logic-bench crossings crossings-summary FORCE

# the tools (ngspice, xschem, signoff) come with the machine; Python packages go in a venv
setup:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt

MODEL_RUN = build/signoff/pipwake.sim.model/spec/model/typical
MODEL_LOG = build/signoff/model_typical.log
# bench model's rows whose figures are not built yet (signoff/pending)
MODEL_UNBUILT = jitter|jitter_stretch|area
comma := ,

# signoff exits non-zero for the unbuilt rows, so the run is judged from its log by model-run
all: netlist
	@mkdir -p build/signoff
	@echo "bench model at typical: about 30 CPU minutes on one core; signoff prints the figures and rows at the end"
	signoff sim $(CONFIG) model --corner typical 2>&1 | tee $(MODEL_LOG)
	@$(MAKE) --no-print-directory model-run
	$(PYTHON) benches/corner.py plot cold $(MODEL_RUN)/cold_7g75.csv doc/plots/cold_start.png \
	  'cold start at 7.75 GHz, typical: model with the logic (bench model)'

# the run in MODEL_LOG succeeded: bench model printed its figures, and every row met but those not built
model-run:
	@grep -q '^model typical: ' $(MODEL_LOG) || { echo "model-run: no figures from bench model in $(MODEL_LOG)"; exit 1; }
	@! grep -q 'the command of bench model exited' $(MODEL_LOG) || { echo "model-run: bench model failed, see $(MODEL_LOG)"; exit 1; }
	@grep '^row ' $(MODEL_LOG) | grep -v -E '^row ($(MODEL_UNBUILT)), ' | grep -E ', (missed|not measured)' \
	  && { echo "model-run: the rows above failed"; exit 1; } || true
	@test -s $(MODEL_RUN)/cold_7g75.csv || { echo "model-run: no cold start table in $(MODEL_RUN)"; exit 1; }
	@echo "model-run: bench model met its rows; not built yet: $(subst |,$(comma) ,$(MODEL_UNBUILT))"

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

# the helper's own acquisition from the preset (START=preset), or the hand-over from the worst start
# (START=worst): about an hour a corner each, so outside CI
START ?= preset
ACQUIRE_BENCH = $(if $(filter worst,$(START)),acquire_worst,$(if $(filter preset,$(START)),acquire,$(error START is preset or worst, not $(START))))
acquire: netlist
	signoff sim benches/acquire.toml $(ACQUIRE_BENCH) --corner $(C) --out build/signoff/$(ACQUIRE_BENCH)_$(C)

# the control logic: lint, synthesis without latches, reset test (no unknown output, STATUS 0) and
# unit testbench, in seconds
LOGIC_RTL = $(wildcard rtl/*.sv)
logic:
	@mkdir -p build/logic
	verilator --lint-only -Wall -Irtl --top-module pipwake_logic $(LOGIC_RTL)
	yosys -q -l build/logic/yosys.log -p 'read_slang $(LOGIC_RTL) --top pipwake_logic; synth -top pipwake_logic; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*'
	iverilog -g2012 -o build/logic/reset.vvp -s logic_reset_tb $(LOGIC_RTL) tests/cases/logic_reset_tb.sv
	vvp -n build/logic/reset.vvp | tee build/logic/reset.log | grep -E '^reset_(unknowns|status_errors) = '
	@grep -q '^reset_unknowns = 0$$' build/logic/reset.log && grep -q '^reset_status_errors = 0$$' build/logic/reset.log
	iverilog -g2012 -o build/logic/bench.vvp -s logic_tb $(LOGIC_RTL) tests/cases/logic_tb.sv
	vvp -n build/logic/bench.vvp | tee build/logic/bench.log | grep -E '^(case|logic)'
	@grep -q '^logic.failures = 0$$' build/logic/bench.log

# the logic and its d_cosim wrapper as a library for the model (ngspice vlnggen, one thread)
cosim:
	$(PYTHON) -c 'from model import timedomain; print(timedomain.build_logic())'

# the logic closed around the model in ten cases (eight runs), and the reset test: about 5.5 CPU minutes
logic-bench:
	signoff sim $(CONFIG) logic

# each block's shortest bench at the crossings of process, supply and temperature beyond the three
# corners, two runs side by side: about 1.5 CPU hours, so outside CI
CROSSING_CONFIG  = benches/crossings.toml
CROSSING_BENCHES = bias cml_buf presc divider sampler pfd vco
CROSSING_JOBS   ?= 2
CROSSINGS        = slow_cold fast_hot_low typical_cold typical_hot fast_wcs slow_bcs
crossing_slow_cold    = --corner slow --at temp=-40
crossing_fast_hot_low = --corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375
crossing_typical_cold = --corner typical --at temp=-40
crossing_typical_hot  = --corner typical --at temp=125
crossing_fast_wcs     = --corner fast_wcs
crossing_slow_bcs     = --corner slow_bcs
CROSSING_RUNS = $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(c)/$(b).log))

crossings: netlist
	-$(MAKE) -j$(CROSSING_JOBS) -k $(CROSSING_RUNS)
	@$(MAKE) --no-print-directory crossings-summary

# the rows signoff printed for each run, and every run that ended in an error
crossings-summary:
	@echo "---- crossings ----"
	@for log in $(CROSSING_RUNS); do \
	  grep -h '^row ' $$log | sed "s|^|$$(basename $$(dirname $$log)) |"; \
	  grep -q '^exit 0$$' $$log || echo "$$log: the run failed"; \
	done
	@! grep -L '^exit 0$$' $(CROSSING_RUNS) | grep -q . && ! grep -qh '^row .*missed' $(CROSSING_RUNS)

# signoff empties each run's --out folder; the log beside it keeps the printed figures and rows
build/crossings/%.log: FORCE
	@mkdir -p $(@D)
	signoff sim $(CROSSING_CONFIG) $(notdir $*) $(crossing_$(notdir $(@D))) --samples 0 --out build/crossings/$* -j 1 \
	  >$@ 2>&1; echo "exit $$?" >>$@

FORCE:

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
