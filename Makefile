# wander-volt build and checks

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTEST_VERSION ?= 9.2.0
MATPLOTLIB_VERSION ?= 3.11.2
VENV := .venv
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Icarus 13 in /usr/local/bin matches ngspice's d_cosim library; /usr/bin has an older one
export PATH := /usr/local/bin:$(PATH)

.PHONY: all netlists rtl schematics layout search logic flow signoff test pytest matplotlib plots clean crossings mismatch studies model-sweep model-spreads

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $<
	@test -s $@

# The core's schematic and the start values of its replica stack, typed out by its own script
schematics:
	$(PYTHON) xschem/gen_core.py

# Magic draws the core from its script; stdin is closed so that a script error ends the run
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@test -s $@

rtl: build/rtl/search_top.vvp

build/rtl/search_top.vvp: rtl/build_vvp.sh $(wildcard rtl/*.sv) bench/tester.sv bench/search_top.sv
	sh rtl/build_vvp.sh build/rtl

search: all
	signoff sim signoff/wander_volt.toml search --corner tt

# The logic bench and the reset test around the model, as bench logic runs them
logic:
	sh bench/logic.sh build/logic

# The trim logic to GDS in the stock OpenROAD flow, then timed at the slow and fast corners
flow:
	sh flow/run.sh build/flow

# Every configuration is run whole, and the pending list is printed whatever the verdicts
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run -v $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# pytest and matplotlib go into a virtual environment of the project's, since the system Python is externally managed
pytest: $(VENV)/bin/pytest

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)

$(VENV)/bin/pytest: | $(VENV)/bin/python
	$(VENV)/bin/python -m pip install --quiet pytest==$(PYTEST_VERSION)

# pip leaves no file of a fixed name for matplotlib, so a stamp in the environment stands for the pinned version
MATPLOTLIB_STAMP := $(VENV)/matplotlib-$(MATPLOTLIB_VERSION).stamp

matplotlib: $(MATPLOTLIB_STAMP)

$(MATPLOTLIB_STAMP): | $(VENV)/bin/python
	$(VENV)/bin/python -m pip install --quiet matplotlib==$(MATPLOTLIB_VERSION)
	touch $@

test: pytest matplotlib all
	$(VENV)/bin/python -m pytest tests

# DATASHEET PLOTS
# Drawn into doc/ from the run folder that RUN names
RUN ?= build/signoff/wander_volt
PLOTS := vref_temperature vref_code rejection startup

plots: matplotlib
	for plot in $(PLOTS); do $(VENV)/bin/python doc/plots/$$plot.py $(RUN) || exit 1; done

# CROSSINGS AND MISMATCH
# Outside CI. Each part reruns when the cells or the benches change, and doc/crossings.rst is written again
# from every part, so make mismatch runs the crossings first if they are missing. The process statistics
# take the trim_dc deck that signoff wrote at sf_room.
CROSSINGS := build/crossings
JOBS ?= 2                # simulator runs at once for make crossings and make mismatch
BENCH_INPUTS := $(NETLISTS) build/layout/core.gds build/rtl/search_top.vvp spice/wander_volt.spice \
	xschem/core_nodeset.spice $(wildcard bench/*.sp) bench/fixtures.spice bench/event.spice bench/measure.py \
	bench/crossings.toml
SUMMARY = $(PYTHON) bench/crossings_summary.py --runs $(CROSSINGS)/runs --mc $(CROSSINGS)/mc --mismatch build/mismatch \
	--output doc/crossings.rst

crossings: $(CROSSINGS)/runs/seconds $(CROSSINGS)/mc/seconds
	$(SUMMARY)

$(CROSSINGS)/runs/seconds: $(BENCH_INPUTS) bench/run_crossings.sh bench/crossings_summary.py
	sh bench/run_crossings.sh $(CROSSINGS)/runs $(JOBS)

$(CROSSINGS)/mc/seconds: $(CROSSINGS)/runs/seconds bench/process_mc.sh
	sh bench/process_mc.sh $(CROSSINGS)/runs/trim_dc.sf_room/spec/trim_dc/sf_room/run.sp $(CROSSINGS)/mc 100 $(JOBS)

# signoff empties its --out folder, so the log and the run time sit beside it
mismatch: build/mismatch/seconds $(CROSSINGS)/mc/seconds
	$(SUMMARY)

build/mismatch/seconds: $(BENCH_INPUTS) signoff/wander_volt.toml signoff/wander_volt.limits.toml
	rm -rf build/mismatch
	mkdir -p build/mismatch
	start=$$(date +%s); \
	signoff sim signoff/wander_volt.toml trim_dc --corner tt --samples 300 -j $(JOBS) --out build/mismatch/signoff \
		> build/mismatch/trim_dc.log 2>&1 || { tail -20 build/mismatch/trim_dc.log; exit 1; }; \
	git describe --always --dirty > build/mismatch/commit; \
	echo $$(( $$(date +%s) - start )) > build/mismatch/seconds

# STUDIES
# Outside CI. The divider of the specified gain-of-two buffer at tt, slow and fast, and the candidates for a
# second trim at tt, ss, ff, sf and fs, on bench/study/study.toml. The tables are printed and kept in
# build/studies with the commit and the run times.
STUDIES := build/studies

studies: all
	rm -rf $(STUDIES)
	mkdir -p $(STUDIES)
	start=$$(date +%s); \
	signoff sim bench/study/study.toml divider --corner tt,slow,fast -j $(JOBS) --out $(STUDIES)/divider \
		> $(STUDIES)/divider.log 2>&1 || { tail -20 $(STUDIES)/divider.log; exit 1; }; \
	echo "divider $$(( $$(date +%s) - start )) s" > $(STUDIES)/seconds; \
	start=$$(date +%s); \
	signoff sim bench/study/study.toml trim_codes trim_length trim_flavour --corner tt,ss_room,ff_room,sf_room,fs_room \
		-j $(JOBS) --out $(STUDIES)/trim > $(STUDIES)/trim.log 2>&1 || { tail -20 $(STUDIES)/trim.log; exit 1; }; \
	echo "trim $$(( $$(date +%s) - start )) s" >> $(STUDIES)/seconds
	git describe --always --dirty > $(STUDIES)/trim/commit
	cp $(STUDIES)/trim/commit $(STUDIES)/commit
	$(PYTHON) bench/study/divider_table.py $(STUDIES)/divider > $(STUDIES)/divider.txt
	$(PYTHON) bench/study/trim_solve.py $(STUDIES)/trim > $(STUDIES)/trim.txt
	cat $(STUDIES)/divider.txt $(STUDIES)/trim.txt $(STUDIES)/seconds

# MODEL SWEEP
# Outside CI. Bench model fits the model at tt, slow and fast; the model then trims every corner and 1,000
# samples drawn with the spreads in bench/model_spreads.csv, and doc/model_sweep.rst is written from it.
# make model-spreads writes bench/model_spreads.csv again from the sample folders of make crossings and
# make mismatch.
MODEL_SWEEP := build/model-sweep

model-sweep: all
	rm -rf $(MODEL_SWEEP)
	mkdir -p $(MODEL_SWEEP)
	start=$$(date +%s); commit=$$(git describe --always --dirty); \
	signoff sim signoff/wander_volt.toml model --corner tt,slow,fast -j $(JOBS) --out $(MODEL_SWEEP)/fits \
		> $(MODEL_SWEEP)/fits.log 2>&1 || { tail -20 $(MODEL_SWEEP)/fits.log; exit 1; }; \
	$(PYTHON) bench/model_sweep.py --fits $(MODEL_SWEEP)/fits --spreads bench/model_spreads.csv --work $(MODEL_SWEEP)/runs \
		--output doc/model_sweep.rst --seconds $$(( $$(date +%s) - start )) --commit $$commit

model-spreads:
	$(PYTHON) bench/model_spreads.py --mc $(CROSSINGS)/mc --mismatch build/mismatch --output bench/model_spreads.csv

clean:
	rm -rf build
