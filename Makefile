# sahclk: benches, tests and signoff
CONFIG := signoff/sahclk.toml
CORNER ?= tt
BENCH ?= vco
PYTHON ?= python3

.PHONY: setup test layout layout-env extract loop whole-loop bench mismatch crossings crossing-trim crossing-loop signoff dev-loop logic-parameters logic-timing flow logic-mutants model-mutants clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt -r doc/plots/requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# The drawn divider. The kit's device generators run in a virtual environment of
# their own outside the project, since they need gdsfactory. The drawing must keep
# the kit's poly-cut rules that signoff's deck does not run (layout/poly_cut.py).
LAYOUT_VENV ?= $(HOME)/.cache/sahclk/layout
LAYOUT_PYTHON := $(LAYOUT_VENV)/bin/python

layout-env: $(LAYOUT_VENV)/installed

$(LAYOUT_VENV)/installed: layout/requirements.txt
	$(PYTHON) -m venv $(LAYOUT_VENV)
	$(LAYOUT_PYTHON) -m pip install --quiet -r layout/requirements.txt
	touch $@

layout: $(LAYOUT_VENV)/installed
	$(LAYOUT_PYTHON) layout/ilfd.py
	$(LAYOUT_PYTHON) layout/poly_cut.py build/gds/ilfd.gds

# Magic's netlist of the drawn divider, with its parallel fingers merged for the benches, and
# the wiring on each ring node
extract: layout
	signoff extract layout/magic.toml ilfd
	$(PYTHON) layout/merge_fingers.py build/extracted/ilfd.spice build/extracted/ilfd_merged.spice
	$(PYTHON) layout/ring_loads.py build/extracted/ilfd.spice

# Transistor loop at one corner, through signoff's own corner set-up
loop: extract
	signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0 --out build/loop-$(CORNER)

# The whole loop on transistors through the 30 degree step (35 minutes or more a corner)
whole-loop:
	mkdir -p build/whole-$(CORNER)
	PYTHONPATH=$(CURDIR) $(PYTHON) benches/model.py --whole --corner $(CORNER) > build/whole-$(CORNER)/figures.txt; \
	  status=$$?; cat build/whole-$(CORNER)/figures.txt; exit $$status

# One bench at one corner, each in its own folder, e.g. make bench BENCH=vco CORNER=ss_hot
bench: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/$(BENCH)-$(CORNER)

# The detector and pump's 20 mismatch samples at tt
mismatch: extract
	signoff sim $(CONFIG) pfdcp --corner tt --samples 20 --out build/pfdcp-mismatch

# Each block's shortest bench at the crossings of the specification's ranges (outside CI), e.g.
# make crossings CROSSING_BENCHES="bias vco ilfd". Each run folder keeps the commit it ran on, so
# the sources must be committed first. ilfd_alone is the divider's own bench of signoff/ilfd.toml.
CROSSINGS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_BENCHES ?= vco bias tspc16 search_count outbuf pfdcp hold ilfd ilfd_alone ilfd_trim
crossings: extract
	git diff --quiet HEAD -- cells layout benches sahclk model signoff || { echo "commit the sources before the crossing runs"; exit 1; }
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  case $$bench in ilfd_alone) config=benches/crossings_ilfd.toml; name=ilfd;; *) config=benches/crossings.toml; name=$$bench;; esac; \
	  signoff sim $$config $$name --corner $$corner --samples 0 --out build/crossings-$$bench-$$corner; \
	  git rev-parse --short HEAD > build/crossings-$$bench-$$corner/commit; \
	done; done; $(PYTHON) doc/corners.py

# The divider's trim cover over the 20 mismatch samples of its row at each crossing, four at a time
crossing-trim: extract
	git diff --quiet HEAD -- cells layout benches sahclk model signoff || { echo "commit the sources before the crossing runs"; exit 1; }
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml ilfd_trim --corner $$corner --samples 20 -j 4 --out build/crossings-trim-$$corner; \
	  git rev-parse --short HEAD > build/crossings-trim-$$corner/commit; \
	done; $(PYTHON) doc/corners.py

# The transistor loop once at the hot, fast, low-supply crossing (30 minutes or more)
crossing-loop: extract
	git diff --quiet HEAD -- cells layout benches sahclk model signoff || { echo "commit the sources before the crossing runs"; exit 1; }
	signoff sim benches/crossings.toml loop --corner ff_hot_low --samples 0 --out build/crossings-loop-ff_hot_low; \
	  status=$$?; git rev-parse --short HEAD > build/crossings-loop-ff_hot_low/commit; $(PYTHON) doc/corners.py; exit $$status

signoff: extract
	signoff run $(CONFIG)

# Development loop with some blocks behavioural, e.g. make dev-loop MODELS="vco ilfd"
dev-loop:
	PYTHONPATH=$(CURDIR) $(PYTHON) benches/loop.py --corner $(CORNER) --behavioural "$(MODELS)"

# The logic bench's plant parameters, measured on the cells at every corner (about an hour)
logic-parameters: extract
	PYTHONPATH=$(CURDIR) $(PYTHON) benches/logic/generate.py

# Static timing of the synthesised logic at the slow and fast corners, outside the flow.
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long, so it gets /tmp.
LOGIC_TIMING_DIR := build/logic-timing
logic-timing:
	mkdir -p $(LOGIC_TIMING_DIR)
	TMPDIR=/tmp LOGIC_TIMING_DIR=$(LOGIC_TIMING_DIR) yosys -q -l $(LOGIC_TIMING_DIR)/synth.log -c benches/logic/timing/synth.tcl
	LOGIC_TIMING_DIR=$(LOGIC_TIMING_DIR) sta -no_init -no_splash -exit benches/logic/timing/sta.tcl > $(LOGIC_TIMING_DIR)/sta.log 2>&1; \
	  status=$$?; cat $(LOGIC_TIMING_DIR)/sta.log; exit $$status

# The logic through the stock OpenROAD flow, in build/flow (about 11 minutes on two threads)
flow:
	$(PYTHON) benches/flow.py

clean:
	rm -rf build

# The logic bench on every single-line mutant of the RTL (about 20 minutes with four at once)
logic-mutants:
	PYTHONPATH=$(CURDIR) $(PYTHON) benches/logic/mutants.py --jobs 4 | tee build/logic-mutants.txt

# The test suite on every single-line mutant of model/ and sahclk/, two copies of the tree at once
# (about 9 minutes); the runner writes build/model-mutants.txt itself
model-mutants:
	PYTHONPATH=$(CURDIR) $(PYTHON) benches/python_mutants.py --jobs 2
