# ----------------------------------------------------------------------
# Makefile
# Build, test and sign-off entry points
# ----------------------------------------------------------------------

PYTHON   ?= python3
KLAYOUT  ?= $(or $(PYTHON_EXE),python3)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS    := bias ccii mirror_bank resistor_bank
DEMO     := build/demo

.PHONY: all check cases rules layout crossings demo signoff clean

all: check

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

check: cases rules
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

cases:
	$(PYTHON) tests/run_cases.py

rules:
	$(KLAYOUT) tests/run_rules.py

# ----------------------------------------------------------------------
# Layout of the mirror bank
# ----------------------------------------------------------------------

layout: build/gds/mirror_bank.gds

build/gds/mirror_bank.gds: layout/mirror_bank.py layout/rules.py netlist/mirror_bank.spice
	mkdir -p build/gds
	$(KLAYOUT) layout/mirror_bank.py $@

doc/plots/mirror_bank.png: build/gds/mirror_bank.gds scripts/plot_layout.py
	$(KLAYOUT) scripts/plot_layout.py $< $@

# ----------------------------------------------------------------------
# Corner crossings and block benches, outside CI
# ----------------------------------------------------------------------

crossings: layout
	scripts/crossings.sh

# ----------------------------------------------------------------------
# Demo: the rectify bench at typical, 100 mV peak
# ----------------------------------------------------------------------

demo: doc/plots/rectify_tt.png

$(DEMO)/rectify.dat: bench/rectify.sp bench/measure/rectify.inc $(foreach cell,$(CELLS) rectifier,netlist/$(cell).spice)
	scripts/demo.sh $(DEMO)

$(DEMO)/venv/bin/python:
	$(PYTHON) -m venv $(DEMO)/venv
	$(DEMO)/venv/bin/pip install -q matplotlib numpy

doc/plots/rectify_tt.png: $(DEMO)/rectify.dat scripts/plot_demo.py $(DEMO)/venv/bin/python
	$(DEMO)/venv/bin/python scripts/plot_demo.py $< $@

# ----------------------------------------------------------------------
# Sign-off, whole, on every configuration
# ----------------------------------------------------------------------

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
