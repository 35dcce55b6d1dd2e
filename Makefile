# islquad build, tests and simulations

PYTHON ?= python3
CONFIG = signoff/islquad.toml
CELLS = $(wildcard cells/*.spice)
BENCHES = phasor divider ramp divider_alone
SAVES = $(BENCHES:%=build/benches/%.save.inc)
CORNER ?= tt
JOBS ?= 3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all test sim signoff clean layout layout-png

all: $(SAVES) build/benches/kick.inc build/benches/kick_alone.inc layout

# Divider layout, drawn from the kit's PCells and its npn13G2 cell
layout: build/gds/divider.gds

build/gds/divider.gds: layout/divider.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/divider.py $@

# Layout plot for the documents
layout-png: build/gds/divider.gds
	$(KLAYOUT_PYTHON) layout/plot.py $< doc/divider_layout.png

# Divider as Magic extracts it, and the same with each transistor's fingers merged into one
# device, which the whole-circuit benches simulate at the speed of the schematic
build/extracted/divider.spice: build/gds/divider.gds cells/divider.spice signoff/divider.toml
	signoff extract signoff/divider.toml divider

build/extracted/divider_merged.spice: build/extracted/divider.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# Collector and emitter nodes that each bench keeps for its vce figure, named both as in the
# schematic and as in the extracted divider
build/benches/%.save.inc: benches/%.sp $(CELLS) build/extracted/divider_merged.spice measure/netlist.py
	@mkdir -p $(@D)
	$(PYTHON) -m measure.netlist $@.schematic $(CELLS) $<
	$(PYTHON) -m measure.netlist $@.extracted build/extracted/divider_merged.spice $(filter-out cells/divider.spice,$(CELLS)) $<
	cat $@.schematic $@.extracted > $@

# Start-up noise for the benches that run the divider
build/benches/kick.inc: benches/kick.py
	@mkdir -p $(@D)
	$(PYTHON) benches/kick.py $@

build/benches/kick_alone.inc: benches/kick.py
	@mkdir -p $(@D)
	$(PYTHON) benches/kick.py $@ xdiv.m1p

test: all
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim $(CONFIG) phasor --corner $(CORNER) --samples 0

# Records outside CI, on the extracted divider as CI simulates it
.PHONY: lo-sweep crossings mismatch-corners
CROSSINGS = ss_cold_3v3,ff_hot_2v7,ss_cold_bcs,ff_hot_wcs

# LO level from -6 to +6 dBm over the input range
lo-sweep: all
	signoff sim $(CONFIG) divider --corner tt,ss_cold,ff_hot --at fin_ghz=0.5,1.0,1.52,2.4,3.2 --at lo_dbm=-6,0,6 -j $(JOBS) --out build/records/lo_sweep

# Each block's shortest bench at the crossed corners of records/crossings.toml
crossings: all
	signoff sim records/crossings.toml latch phasor --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/records/crossings
	signoff sim records/crossings.toml divider --corner $(CROSSINGS) --at fin_ghz=0.5,3.2 -j $(JOBS) --out build/records/crossings_divider

# Mismatch samples at both extremes
mismatch-corners: all
	signoff sim $(CONFIG) phasor --corner ss_cold --samples 30 -j $(JOBS) --out build/records/mismatch_ss_cold
	signoff sim $(CONFIG) phasor --corner ff_hot --samples 30 -j $(JOBS) --out build/records/mismatch_ff_hot

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
