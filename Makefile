CONFIG := signoff/shadowband.toml
CORE_CONFIG := signoff/shadow_core.toml
BENCH ?= ac
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

# PYTHON ENVIRONMENT
# made from requirements.txt and put first on PATH, so that signoff's post scripts use it
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR ?= /tmp

CROSSINGS := crossings/crossings.toml
CROSSING_BENCHES := ota_int ota_gd fbamp bias startup ac model_caps cs_parts
# the benches run one corner at a time, with their arguments: the tuned deck (TUNE = 1, the ac
# runs alone) and tune's block bench, the two long transients, and hd3 (its row is locked at tt);
# signoff names a run under --at CORNER_NAME_VALUE, copied to runs/BENCH/CORNER
CROSSING_CORNER_RUNS := "tuned_ac --at full=0 --at wake=0" "tune" "hd3"
# where the runs go, and the cores that each bench of CROSSING_BENCHES may take
CROSSED ?= build/crossings
CROSSINGS_JOBS ?= 4
PLOT_PYTHON ?= $(PYTHON_EXE)

.PHONY: tune-lock loop-share tuned all venv gmid sim layout figures crossings characterise breakdown core-only ctrl-tran signoff unit model-check datasheet test clean flow flow-orfs flow-corners

all: test

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/ready

gmid: venv
	$(PYTHON) -m shadowband.gmid build build/gmid

# the drawn blocks, one script each under layout/ (layout/kit.py is what they share): the
# kit's Magic generators write the device cells, gdstk the rest; every GDS to build/gds/
LAYOUTS := $(sort $(filter-out layout/kit.py,$(wildcard layout/*.py)))
layout: venv
	@for script in $(LAYOUTS); do echo "$(PYTHON) $$script"; $(PYTHON) $$script || exit 1; done

# needs a Python with the klayout module (the machine's PYTHON_EXE)
figures: layout
	$(PLOT_PYTHON) doc/plot_layout.py build/gds/shadow_core.gds doc/shadow_core_layout.png
	$(PLOT_PYTHON) doc/plot_layout.py --row doc/drawn_blocks.png build/gds/shadow_core.gds \
	    build/gds/summer.gds build/gds/ota_damp.gds build/gds/fbamp.gds build/gds/bias.gds

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the revision a run was made on, for the datasheet's stamps
REVISION = git describe --always --dirty > build/signoff.revision 2>/dev/null || echo "not a git checkout" > build/signoff.revision

signoff: layout
	$(REVISION)
	signoff run $(CONFIG)

# once, outside CI: the blocks' short benches, the ac bench, tune's block bench and the tuned
# deck (TUNE = 1) where the specification's ranges cross outside the locked corners, with the
# capacitor decks of the budget of f0 at code 0 in TUNE = 1; the revision and each command
# beside the runs, the budget printed and kept there (budget.txt), the tables to
# doc/crossings.rst. A row missed at a crossing (tune's bench also runs its rows at the
# clock's ends) is printed, and the run kept: the budget's generator fails on any figure it
# lacks. The hd3 row is locked at tt, so its bench runs one run a corner, as do
# the two long transients (about 1.5 and 2.5 CPU-minutes a corner at tt), each corner a run
# folder and a single-threaded signoff sim of its own, all the corners of one bench at once;
# at b8e1fe6 the whole target, then one corner at a time, took 103 minutes of wall time
crossings: layout
	rm -rf $(CROSSED) && mkdir -p $(CROSSED)/runs
	git describe --always --dirty > $(CROSSED)/revision 2>/dev/null || echo "not a git checkout" > $(CROSSED)/revision
	corners=$$($(PYTHON) -m shadowband.crossings corners) || exit 1; \
	for run in $(CROSSING_CORNER_RUNS); do \
	    set -- $$run; bench=$$1; shift; mkdir -p $(CROSSED)/runs/$$bench; \
	    for corner in $$corners; do \
	        command="signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 $$* -j 1 --out $(CROSSED)/sim/$$bench.$$corner"; \
	        echo "$$command"; echo "$$command" >> $(CROSSED)/$$bench.cmd; \
	        { $$command > $(CROSSED)/$$bench.$$corner.txt 2>&1; echo $$? > $(CROSSED)/$$bench.$$corner.status; } & \
	    done; \
	    wait; \
	    for corner in $$corners; do \
	        grep "missed\|not measured" $(CROSSED)/$$bench.$$corner.txt || true; \
	        found=$$(ls -d $(CROSSED)/sim/$$bench.$$corner/spec/$$bench/$$corner $(CROSSED)/sim/$$bench.$$corner/spec/$$bench/$${corner}_full* 2>/dev/null); \
	        test $$(echo $$found | wc -w) = 1 || { echo "$$bench at $$corner: no single run folder ($$found)"; exit 1; }; \
	        cp -r $$found $(CROSSED)/runs/$$bench/$$corner; \
	    done; \
	done
	for bench in $(CROSSING_BENCHES); do \
	    command="signoff sim $(CROSSINGS) $$bench --samples 0 -j $(CROSSINGS_JOBS) --out $(CROSSED)/sim/$$bench"; \
	    echo "$$command"; echo "$$command" > $(CROSSED)/$$bench.cmd; \
	    $$command > $(CROSSED)/$$bench.txt 2>&1 || { cat $(CROSSED)/$$bench.txt; exit 1; }; \
	    cp -r $(CROSSED)/sim/$$bench/spec/$$bench $(CROSSED)/runs/; \
	done
	$(PYTHON) -m shadowband.crossings budget $(CROSSED) > $(CROSSED)/budget.txt || exit 1; cat $(CROSSED)/budget.txt
	$(PYTHON) -m shadowband.crossings $(CROSSED) doc/crossings.rst

# once, outside CI: the macro's figures that no row gates (supply to output, distortion
# against code and amplitude, the logic pins' thresholds), with the revision they are made
# on and each bench's command beside its runs; the tables go to doc/characterisation.rst.
# The amplitude sweep runs at tt alone.
CHARACTERISE := characterise/characterise.toml
CHARACTERISED := build/characterise
characterise: layout
	rm -rf $(CHARACTERISED) && mkdir -p $(CHARACTERISED)
	git describe --always --dirty > $(CHARACTERISED)/revision
	corners=$$($(PYTHON) -m shadowband.characterise corners) || exit 1; \
	for run in "psrr $$corners 2" "distortion $$corners 2" "thresholds $$corners 2" "distortion_amp tt 1"; do \
	    set -- $$run; \
	    command="signoff sim $(CHARACTERISE) $$1 --corner $$2 --samples 0 -j $$3 --out $(CHARACTERISED)/$$1"; \
	    echo "$$command"; echo "$$command" > $(CHARACTERISED)/$$1.cmd; \
	    $$command > $(CHARACTERISED)/$$1.txt 2>&1 || { cat $(CHARACTERISED)/$$1.txt; exit 1; }; \
	done
	$(PYTHON) -m shadowband.characterise $(CHARACTERISED) doc/characterisation.rst

# once, outside CI: the power-down current by branch, a schematic run since it reads
# devices inside the blocks; the table, with its command and revision, goes to
# doc/power_breakdown.rst
BREAKDOWN := build/breakdown
breakdown: venv
	rm -rf $(BREAKDOWN) && mkdir -p $(BREAKDOWN)
	git describe --always --dirty > $(BREAKDOWN)/revision
	corners=$$($(PYTHON) -m shadowband.characterise corners) || exit 1; \
	command="signoff sim $(CHARACTERISE) power_breakdown --schematic --corner $$corners --samples 0 -j 2 --out $(BREAKDOWN)/run"; \
	echo "$$command"; echo "$$command" > $(BREAKDOWN)/command; \
	$$command > $(BREAKDOWN)/run.txt 2>&1 || { cat $(BREAKDOWN)/run.txt; exit 1; }
	$(PYTHON) -m shadowband.breakdown $(BREAKDOWN) doc/power_breakdown.rst

# a recorded run outside CI: the target's RUN folder emptied, the revision, then its
# RUN_COMMAND echoed, kept beside the run as RUN/command and run, its output to RUN/run.txt
# (printed if it fails)
define recorded_run_start
rm -rf $(RUN) && mkdir -p $(RUN)
git describe --always --dirty > $(RUN)/revision
echo "$(RUN_COMMAND)"; echo "$(RUN_COMMAND)" > $(RUN)/command
endef

define recorded_run
$(recorded_run_start)
$(RUN_COMMAND) > $(RUN)/run.txt 2>&1 || { cat $(RUN)/run.txt; exit 1; }
endef

# the same, for a run whose rows may miss (signoff sim then exits 1): its exit status is
# recorded and its missed rows printed, and what the run is for checks every figure it takes
define recorded_run_rows_may_miss
$(recorded_run_start)
$(RUN_COMMAND) > $(RUN)/run.txt 2>&1; echo $$? > $(RUN)/status
grep "missed\|not measured" $(RUN)/run.txt || true
endef

# once, outside CI: the rows that the specification holds on extracted blocks, with the
# core alone drawn, for the README's comparison with the sign-off run (all five drawn);
# the revision and the command beside the runs
CORE_ONLY := build/core_only
core-only: RUN = $(CORE_ONLY)
core-only: RUN_COMMAND = signoff sim characterise/core_only.toml ac noise -j 4 --out $(CORE_ONLY)/run
core-only: layout
	$(recorded_run)
	grep "^row" $(CORE_ONLY)/run.txt

# once, outside CI: TUNE = 1 beyond the rows: the 30 fixed-seed mismatch samples of the tuned
# deck at tt (30 whole-macro lock transients with the ac runs alone, about 4 CPU-minutes each;
# the whole of make tuned took about 90 minutes beside a CI run at c9ad3e5; each sample reads
# f0 at code 0 on ITUNE and on IREF), f0 against fclk at 14.4, 16 and 17.6 MHz at every locked
# corner, the model bench (the model against the transistors in TUNE = 1 as CI runs it) at
# every corner, and the output noise with the loop held at tt; the revision and each command
# beside the runs; the tables go to doc/tuned.rst
TUNED := build/tuned
tuned: layout
	rm -rf $(TUNED) && mkdir -p $(TUNED)
	git describe --always --dirty > $(TUNED)/revision
	for run in "mismatch tuned_ac --corner tt --samples 30 --at full=0 --at wake=0 -j 7" "fclk tuned_ac --samples 0 --at full=0 --at fclk=14.4e6,16e6,17.6e6 -j 7" "model model --samples 0 -j 5" "noise noise_tune --corner tt --samples 0 -j 1"; do \
	    set -- $$run; name=$$1; shift; \
	    command="signoff sim $(CHARACTERISE) $$* --out $(TUNED)/$$name"; \
	    echo "$$command"; echo "$$command" > $(TUNED)/$$name.cmd; \
	    $$command > $(TUNED)/$$name.txt 2>&1 || { cat $(TUNED)/$$name.txt; exit 1; }; \
	done
	$(PYTHON) -m shadowband.tuned $(TUNED) doc/tuned.rst

# tune's locked servo control at each locked corner and at 14.4, 16 and 17.6 MHz, from tune's
# block bench: the table that the benches of TUNE = 1 start their lock from
# (benches/tune_lock.spice, generated, committed with its generator); rerun after a change to
# tune, bias or the corners. The run and its command stay in build/tune_lock. Rows of tune's
# bench that stand pending (lock_tune_ends at ss_hot, 17.6 MHz) miss in this run; the
# generator takes a corner and clock only from a run that settled in its record
TUNE_LOCK := build/tune_lock
tune-lock: RUN = $(TUNE_LOCK)
tune-lock: RUN_COMMAND = signoff sim $(CONFIG) tune --samples 0 --at fclk=14.4e6,16e6,17.6e6 -j 5 --out $(TUNE_LOCK)/run
tune-lock: layout
	$(recorded_run_rows_may_miss)
	$(PYTHON) -m shadowband.tunelock $(TUNE_LOCK) $(CONFIG) benches/tune_lock.spice
	cat benches/tune_lock.spice

# once, outside CI: the tuning loop's mismatch contributions at tt: tune's bench once as it
# is and once for each group of the loop's devices with its threshold raised by one sigma
# of the kit's mismatch (eleven runs of about 80 CPU-s, one at a time; the groups are
# shadowband/loopshare.py's table); the revision and the command beside the run; the table
# goes to doc/loop_share.rst
LOOP_SHARE := build/loop_share
loop-share: RUN = $(LOOP_SHARE)
loop-share: RUN_COMMAND = signoff sim $(CHARACTERISE) loop_share --corner tt --samples 0 -j 1 --out $(LOOP_SHARE)/run
loop-share: layout
	$(recorded_run)
	$(PYTHON) -m shadowband.loopshare table $(LOOP_SHARE) doc/loop_share.rst
	cat doc/loop_share.rst

# the datasheet's plots and tables, generated from the last whole sign-off run
datasheet: venv
	@test -f build/signoff/shadowband/report.json || { echo "datasheet: no sign-off run; make signoff first" >&2; exit 1; }
	$(PYTHON) doc/plot_datasheet.py build/signoff/shadowband doc

# the model's own budget test: its G at code 0 from the fbamp bench at every locked corner
# against the plan's 0.23 to 0.40
MODEL_RUNS := build/signoff/shadowband.sim.fbamp/spec/fbamp
model-check: layout
	signoff sim $(CONFIG) fbamp --samples 0 > build/model-check.log 2>&1 || { cat build/model-check.log; exit 1; }
	$(PYTHON) -m shadowband.modelbench check $(MODEL_RUNS)/*/

# ctrl through the kit's stock OpenROAD flow, all of it written to build/flow; prints the
# flow bench's figures, and leaves the routed netlist at build/flow/ctrl.v
export FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(abspath build/flow)
ORFS = $(MAKE) --no-print-directory -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(abspath flow/ctrl/config.mk) WORK_HOME=$(FLOW_WORK)

flow: venv
	$(PYTHON) -m shadowband.flow run

# run by shadowband.flow: the stock flow to its final stage, and the flow's corners
flow-orfs:
	mkdir -p $(FLOW_WORK)
	$(ORFS) finish
	cp $(FLOW_WORK)/results/sky130hd/ctrl/base/6_final.v $(FLOW_WORK)/ctrl.v

flow-corners:
	@$(ORFS) -s print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES

# once, outside CI: ctrl's transistor netlist through benches/ctrl_tran.sp, at tt and at
# ff_hot (its power-down current with CLK running): the record that the transistor view
# does what the RTL's bench checks; the revision and the command beside the run
CTRL_TRAN := build/ctrl_tran
ctrl-tran: RUN = $(CTRL_TRAN)
ctrl-tran: RUN_COMMAND = signoff sim characterise/ctrl.toml ctrl_tran --corner tt,ff_hot -j 2 --out $(CTRL_TRAN)/run
ctrl-tran: venv
	$(recorded_run)
	cat $(CTRL_TRAN)/run.txt

unit: venv
	$(PYTHON) -m pytest -q

# what CI runs: unit tests, the layout from source, every configuration under signoff/
# whole (the macro's, and each drawn block's, each listing its block alone), then what
# is still open and how long each bench of each took. The blocks' configurations run
# beside the macro's, at a lower priority (nice) and two cores each (a whole-macro ngspice
# run holds about 0.7 GB), so they take the cores that the macro's fault runs leave idle;
# each one's output is printed once it ends, and each one's exit status counts
CONFIGS := $(CONFIG) $(CORE_CONFIG) $(filter-out $(CONFIG) $(CORE_CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
test: layout
	$(PYTHON) -m pytest -q
	$(REVISION)
	status=0; started=""; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    nice -n 10 signoff run -j 2 $$config > build/$$name.signoff.txt 2>&1 & started="$$started $$!:$$name"; \
	done; \
	echo "== signoff run $(CONFIG)"; signoff run $(CONFIG) || status=1; \
	for job in $$started; do \
	    wait $${job%%:*} || status=1; \
	    echo "== signoff run signoff/$${job#*:}.toml"; cat build/$${job#*:}.signoff.txt; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== bench times, $$config"; $(PYTHON) -m shadowband.times build/signoff/$$name/report.json || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
