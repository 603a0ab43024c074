# ----------------------------------------------------------------------
# Makefile
# Build, test and sign-off entry points
# ----------------------------------------------------------------------

PYTHON   ?= python3
KLAYOUT  ?= $(or $(PYTHON_EXE),python3)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS    := bias ccii mirror_bank resistor_bank
DEMO     := build/demo

.PHONY: all check cases rules centroids model trim model-params layout crossings demo curves signoff clean

all: check

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

check: cases rules centroids model trim
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

cases:
	$(PYTHON) tests/run_cases.py

rules:
	$(KLAYOUT) tests/run_rules.py

model:
	$(PYTHON) tests/run_model.py

trim:
	$(PYTHON) tests/run_trim.py

# Every matched group of the mirror bank has its centroid on its
# family's, as placed by the layout script.
centroids:
	mkdir -p build/tmp/centroids
	TMPDIR=$(abspath build/tmp/centroids) $(KLAYOUT) layout/mirror_bank.py --centroids

# ----------------------------------------------------------------------
# Layout of the leaves
# ----------------------------------------------------------------------

LEAF_SCRIPTS := $(filter $(CELLS:%=layout/%.py),$(wildcard layout/*.py))
LEAF_GDS     := $(LEAF_SCRIPTS:layout/%.py=build/gds/%.gds)

layout: $(LEAF_GDS) build/gds/rectifier.gds build/cdl/rectifier.cdl

# The kit's PCell library writes and deletes a file of a fixed name in the
# temporary folder, so two builds at once (two faults, two leaves) race
# unless each has a folder of its own.
build/gds/%.gds: layout/%.py layout/draw.py layout/rules.py netlist/%.spice
	mkdir -p build/gds build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) layout/$*.py $@

# The top cell places the four leaves and writes its LEF beside it
build/gds/rectifier.gds build/lef/rectifier.lef &: layout/rectifier.py layout/draw.py $(LEAF_GDS)
	mkdir -p build/gds build/lef
	$(KLAYOUT) layout/rectifier.py build/gds/rectifier.gds build/lef/rectifier.lef

build/cdl/rectifier.cdl: scripts/cdl.py $(CELLS:%=netlist/%.spice) netlist/rectifier.spice
	$(PYTHON) scripts/cdl.py $@

doc/plots/mirror_bank.png doc/plots/rectifier.png: doc/plots/%.png: build/gds/%.gds scripts/plot_layout.py
	$(KLAYOUT) scripts/plot_layout.py $< $@

# ----------------------------------------------------------------------
# Model parameters per corner, outside CI
# ----------------------------------------------------------------------
# The model bench runs at each corner and both levels, the trim bench at
# each corner, and model/params.py writes model/rectifier_CORNER.svh from
# the runs' parameters and trim steps. About 15 minutes.

MODEL_RUNS    := build/model-params
MODEL_CORNERS := tt slow fast
MODEL_LEVELS  := 0.02,0.15

model-params: layout
	rm -rf $(MODEL_RUNS)
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/rectifier.toml model --corner $$corner --at amp=$(MODEL_LEVELS) -j 2 \
	    --out $(MODEL_RUNS)/$$corner > $(MODEL_RUNS).$$corner.log 2>&1 || { tail -n 20 $(MODEL_RUNS).$$corner.log; exit 1; }; \
	  signoff sim signoff/rectifier.toml trim --corner $$corner \
	    --out $(MODEL_RUNS)/trim/$$corner > $(MODEL_RUNS).trim.$$corner.log 2>&1 || { tail -n 20 $(MODEL_RUNS).trim.$$corner.log; exit 1; }; \
	done
	$(PYTHON) model/params.py $(MODEL_RUNS) $(MODEL_CORNERS)

# ----------------------------------------------------------------------
# Corner crossings and block benches, outside CI
# ----------------------------------------------------------------------

crossings: layout
	scripts/crossings.sh

# ----------------------------------------------------------------------
# Datasheet curves, outside CI
# ----------------------------------------------------------------------
# The runs go through bench/datasheet.toml at tt with the mirror bank
# extracted. The sweep runs the model from 1 to 300 mV and 5 to 500 kHz
# and one transistor point of each.

CURVES        := build/curves
CURVE_CORNER  := tt
CURVE_INPUTS  := scripts/curves.sh bench/datasheet.toml signoff/rectifier.toml signoff/rectifier.limits.toml \
                 build/gds/mirror_bank.gds $(foreach cell,$(CELLS) rectifier,netlist/$(cell).spice)
CURVE_PLOT    := scripts/plot_curves.py $(DEMO)/venv/bin/python
MODEL_SOURCES := model/rectifier.sv model/rectifier_tt.svh model/rectifier_tb.sv model/measure.py model/characterise.py \
                 model/sweep.py
WAVES_DATA    := $(foreach amp,0.02 0.15,$(CURVES)/waves_$(CURVE_CORNER)_amp_$(amp).dat)
TRANSFER_DATA := $(CURVES)/transfer_$(CURVE_CORNER).dat
RELEASE_DATA  := $(foreach amp,0.02 0.15,$(CURVES)/release_$(CURVE_CORNER)_amp_$(amp).dat)
SWEEP_DATA    := $(CURVES)/sweep_$(CURVE_CORNER).csv

curves: doc/plots/waves.png doc/plots/transfer.png doc/plots/release.png doc/plots/sweep.png

$(WAVES_DATA) &: bench/curves/waves.sp bench/measure/rectify.inc $(CURVE_INPUTS)
	CORNER=$(CURVE_CORNER) scripts/curves.sh waves

$(TRANSFER_DATA): bench/curves/transfer.sp $(CURVE_INPUTS)
	CORNER=$(CURVE_CORNER) scripts/curves.sh transfer

$(RELEASE_DATA) &: bench/curves/release.sp $(CURVE_INPUTS)
	CORNER=$(CURVE_CORNER) scripts/curves.sh release

$(SWEEP_DATA): $(MODEL_SOURCES) $(CURVE_INPUTS)
	CORNER=$(CURVE_CORNER) scripts/curves.sh sweep

doc/plots/waves.png: $(WAVES_DATA) $(CURVE_PLOT)
	$(DEMO)/venv/bin/python scripts/plot_curves.py waves $@ $(WAVES_DATA) --corner $(CURVE_CORNER)

doc/plots/transfer.png: $(TRANSFER_DATA) $(CURVE_PLOT)
	$(DEMO)/venv/bin/python scripts/plot_curves.py transfer $@ $(TRANSFER_DATA) --corner $(CURVE_CORNER)

doc/plots/release.png: $(RELEASE_DATA) $(CURVE_PLOT)
	$(DEMO)/venv/bin/python scripts/plot_curves.py release $@ $(RELEASE_DATA) --corner $(CURVE_CORNER)

doc/plots/sweep.png: $(SWEEP_DATA) $(CURVE_PLOT)
	$(DEMO)/venv/bin/python scripts/plot_curves.py sweep $@ $(SWEEP_DATA) --corner $(CURVE_CORNER)

# ----------------------------------------------------------------------
# Demo: the rectify bench at typical, 100 mV peak
# ----------------------------------------------------------------------

demo: $(DEMO)/rectify_tt.png

$(DEMO)/rectify.dat: bench/rectify.sp bench/measure/rectify.inc $(foreach cell,$(CELLS) rectifier,netlist/$(cell).spice)
	scripts/demo.sh $(DEMO)

$(DEMO)/venv/bin/python:
	$(PYTHON) -m venv $(DEMO)/venv
	$(DEMO)/venv/bin/pip install -q matplotlib numpy

$(DEMO)/rectify_tt.png: $(DEMO)/rectify.dat scripts/plot_demo.py $(DEMO)/venv/bin/python
	$(DEMO)/venv/bin/python scripts/plot_demo.py $< $@

# The committed plot is taken from the demo only when asked for by name,
# so that a demo run leaves the checkout as it was.
doc/plots/rectify_tt.png: $(DEMO)/rectify_tt.png
	cp $< $@

# ----------------------------------------------------------------------
# Sign-off, whole, on every configuration
# ----------------------------------------------------------------------

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
