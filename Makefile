# islquad build, tests and simulations

PYTHON ?= python3
CONFIG = signoff/islquad.toml
CELLS = $(wildcard cells/*.spice)
BENCHES = phasor divider ramp divider_alone tone lo_input_alone mixer_alone
SAVES = $(BENCHES:%=build/benches/%.save.inc)
CORNER ?= tt
JOBS ?= 3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all test sim signoff clean layout layout-png

all: $(SAVES) build/benches/kick.inc build/benches/kick_alone.inc layout

# Drawn blocks, each from its klayout.db script with the kit's PCells and its npn13G2 cell
DRAWN = divider mixer lo_input
LAYOUTS = divider mixer lo_input
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) $< $@

# Layout plots for the documents
layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# Each drawn block as Magic extracts it, and the same with each transistor's fingers merged into
# one device, which the whole-circuit benches simulate at the speed of the schematic, named as in
# the schematic where that is unambiguous
build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

.SECONDARY: $(LAYOUTS:%=build/extracted/%.spice)
build/extracted/%_merged.spice: build/extracted/%.spice cells/%.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< cells/$*.spice $@

# Collector and emitter nodes that each bench keeps for its vce figure, named both as in the
# schematic and as in the extracted blocks
MERGED = $(DRAWN:%=build/extracted/%_merged.spice)
build/benches/%.save.inc: benches/%.sp $(CELLS) $(MERGED) measure/netlist.py
	@mkdir -p $(@D)
	$(PYTHON) -m measure.netlist $@.schematic $(CELLS) $<
	$(PYTHON) -m measure.netlist $@.extracted $(MERGED) $(filter-out $(DRAWN:%=cells/%.spice),$(CELLS)) $<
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

# Real-number model's self-checking testbench in Icarus
.PHONY: model-check
model-check:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb_islquad.vvp model/islquad.sv model/tb_islquad.sv
	vvp -n build/model/tb_islquad.vvp

sim: all
	signoff sim $(CONFIG) phasor --corner $(CORNER) --samples 0

# Records outside CI, on the extracted blocks as CI simulates them
.PHONY: lo-sweep crossings mismatch-corners common-mode
CROSSINGS = ss_cold_3v3,ff_hot_2v7,ss_cold_bcs,ff_hot_wcs

# LO level from -6 to +6 dBm over the input range
lo-sweep: all
	signoff sim $(CONFIG) divider --corner tt,ss_cold,ff_hot --at fin_ghz=0.5,1.0,1.52,2.4,3.2 --at lo_dbm=-6,0,6 -j $(JOBS) --out build/records/lo_sweep

# Each block's shortest bench at the crossed corners of records/crossings.toml
crossings: all
	signoff sim records/crossings.toml latch phasor tone --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/records/crossings
	signoff sim records/crossings.toml divider --corner $(CROSSINGS) --at fin_ghz=0.5,3.2 -j $(JOBS) --out build/records/crossings_divider

# Third-order sideband at 1.3 V peak with the baseband common mode 0.1 V either side of 1.5 V
common-mode: all
	signoff sim $(CONFIG) tone --corner tt,ss_cold,ff_hot --at common=1.4,1.6 --samples 0 -j $(JOBS) --out build/records/common_mode

# Mismatch samples at both extremes
mismatch-corners: all
	signoff sim $(CONFIG) phasor --corner ss_cold --samples 30 -j $(JOBS) --out build/records/mismatch_ss_cold
	signoff sim $(CONFIG) phasor --corner ff_hot --samples 30 -j $(JOBS) --out build/records/mismatch_ff_hot

# Datasheet plots, each from its own record run; a run is made only where it is missing, so
# remove its folder under build/records to run it again
.PHONY: datasheet noise lo-absent trim-corners trim-temperature chain

datasheet: doc/division.png doc/mismatch.png doc/ramp.png doc/tone.png

doc/division.png: build/records/datasheet_divider/spec/values.csv doc/plots.py
	$(PYTHON) doc/plots.py division build/records/datasheet_divider $@

doc/mismatch.png: build/records/datasheet_phasor/spec/values.csv doc/plots.py
	$(PYTHON) doc/plots.py mismatch build/records/datasheet_phasor $@

doc/ramp.png: build/records/datasheet_ramp/spec/values.csv doc/plots.py
	$(PYTHON) doc/plots.py ramp build/records/datasheet_ramp $@

doc/tone.png: build/records/datasheet_tone/spec/values.csv doc/plots.py
	$(PYTHON) doc/plots.py tone build/records/datasheet_tone $@

# Division from 0.5 GHz up to past the top input frequency at each corner
build/records/datasheet_divider/spec/values.csv: | all
	signoff sim $(CONFIG) divider --corner tt,ss_cold,ff_hot --at fin_ghz=0.5,1.0,1.52,2.4,3.2,4.0,5.0,6.0,7.0,8.0,10.0,12.0 --at lo_dbm=0 -j $(JOBS) --out build/records/datasheet_divider

build/records/datasheet_phasor/spec/values.csv: | all
	signoff sim $(CONFIG) phasor --corner tt --samples 30 -j $(JOBS) --out build/records/datasheet_phasor

build/records/datasheet_ramp/spec/values.csv: | all
	signoff sim $(CONFIG) ramp --corner tt --samples 0 --out build/records/datasheet_ramp

build/records/datasheet_tone/spec/values.csv: | all
	signoff sim $(CONFIG) tone --corner tt,ss_cold,ff_hot --at peak=0.5,0.8,1.0,1.3 --samples 0 -j $(JOBS) --out build/records/datasheet_tone

# Noise estimate with the divider held, from .noise
noise: all
	signoff sim records/datasheet.toml noise --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/records/noise

# Trim search over 30 samples at three corners
trim-corners: all
	signoff sim records/trim.toml trim --corner tt,ss_cold,ff_hot --samples 30 -j $(JOBS) --out build/records/trim_corners

# The same samples of the typical part at -40 and 85 C: the search there, and the codes found at
# 27 C checked there
trim-temperature: all
	signoff sim records/trim.toml trim --corner tt_cold,tt_hot --samples 30 -j $(JOBS) --out build/records/trim_temperature
	signoff sim records/trim.toml trim_drift --corner tt --samples 30 -j $(JOBS) --out build/records/trim_drift

# Serial writes through the control register in d_cosim, against the pins driven directly
chain: all
	signoff sim records/chain.toml chain --corner tt --samples 0 --out build/records/chain

# Divider and IF output with the LO source at 0 V
lo-absent: all
	signoff sim records/datasheet.toml lo_absent --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/records/lo_absent

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# Serial control register: its testbench in Icarus, and its flow through OpenROAD with timing, DRC
# and LVS of the result
.PHONY: ctrl-check ctrl-flow
ctrl-check:
	@mkdir -p build/ctrl_bench
	$(PYTHON) -m measure.ctrl_bench build/ctrl_bench --check

ctrl-flow:
	$(PYTHON) -m measure.ctrl_flow build/ctrl_flow
