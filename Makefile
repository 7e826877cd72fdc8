# sahclk: benches, tests and signoff
CONFIG := signoff/sahclk.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: setup test loop bench signoff dev-loop clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# Transistor loop at one corner, through signoff's own corner set-up
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Any one bench, e.g. make bench BENCH=vco CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# Development loop with some blocks behavioural, e.g. make dev-loop MODELS="vco ilfd"
dev-loop:
	PYTHONPATH=$(CURDIR) $(PYTHON) benches/loop.py --corner $(CORNER) --behavioural "$(MODELS)"

clean:
	rm -rf build
