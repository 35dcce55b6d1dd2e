# islquad build, tests and simulations

PYTHON ?= python3
CONFIG = signoff/islquad.toml
CELLS = $(wildcard cells/*.spice)
BENCHES = phasor divider ramp
SAVES = $(BENCHES:%=build/benches/%.save.inc)
CORNER ?= tt

.PHONY: all test sim signoff clean

all: $(SAVES)

# Collector and emitter nodes that each bench keeps for its vce figure
build/benches/%.save.inc: benches/%.sp $(CELLS) measure/netlist.py
	@mkdir -p $(@D)
	$(PYTHON) -m measure.netlist $@ $(CELLS) $<

test: all
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim $(CONFIG) phasor --corner $(CORNER) --samples 0

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
