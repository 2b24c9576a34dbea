# SIAQ build, benches and sign-off
# Python packages live in a virtual environment under build/, since a system
# Python may refuse pip. Its bin folder goes first on PATH, so the benches that
# signoff starts as python3 get the same packages.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := signoff/siaq.toml signoff/core.toml

.PHONY: all deps model gmid pelgrom budget supply law gain-drift trim demo datasheet crossings layout test signoff check clean

all: deps model layout

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the behavioural model, compiled for ngspice (load it with `osdi build/model/siaq.osdi`)
model: build/model/siaq.osdi

build/model/siaq.osdi: model/siaq.va
	mkdir -p build/model
	openvaf model/siaq.va -o $@

gmid: deps
	$(PYTHON) scripts/gmid.py

# Pelgrom constants from a Monte Carlo of diode pairs
pelgrom: deps
	$(PYTHON) scripts/pelgrom.py

# every transistor's mismatch sigma at IOUT, summed by group, at tt
budget: deps
	$(PYTHON) scripts/mismatch_budget.py

# the blocks' shortest benches at the supply and passive crossings, outside CI
crossings: deps
	$(PYTHON) scripts/crossings.py

# supply current path by path at ix = iy = 10 uA, at tt
supply: deps
	$(PYTHON) scripts/supply_paths.py

# the gain's drift over the five corners split into its ratios, on the schematic;
# PATCH=file applies a design experiment to a copy of cells/ first
gain-drift: deps
	$(PYTHON) scripts/gain_drift.py $(if $(PATCH),--patch $(PATCH))

# law coefficient of the squarer's matched loop over inversion level, at the five corners
law: deps
	$(PYTHON) benches/squarer_law.py

# nominal trim codes at typical on the extracted core, written to benches/trim_codes.spice
# The run may miss trim_code_drift against the old codes, which is why make trim is
# run, so its status is ignored. make_trim.py fails on its own when the run left no netlists.
trim: deps layout
	rm -rf build/signoff/trim
	-signoff sim signoff/siaq.toml error_typ --corner tt --out build/signoff/trim
	$(PYTHON) benches/make_trim.py

# the trimmed multiplication at typical, with a plot of its error surface
demo: deps
	$(PYTHON) scripts/demo.py

# the model bench at the five corners, one process each, then the datasheet's
# figures and model tables from those runs
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
datasheet: deps layout
	rm -rf build/datasheet
	mkdir -p build/datasheet
	pids=""; for corner in $(DATASHEET_CORNERS); do \
		signoff sim signoff/siaq.toml model --corner $$corner --out build/datasheet/$$corner \
			> build/datasheet/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	$(PYTHON) scripts/datasheet_figures.py build/datasheet

# the drawn core from its netlist, and its plot for the docs
layout: deps
	$(PYTHON) scripts/layout_core.py
	$(PYTHON) scripts/plot_layout.py

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration runs, side by side, and the target fails if one of them does
# The drawn core's checks run mostly on one core each, so they overlap the macro's rows
# rather than follow them. Each log is printed once both have ended.
signoff: deps layout
	mkdir -p build
	pids=""; for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; exit $$status

check: model test signoff

clean:
	rm -rf build
