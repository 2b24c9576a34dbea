# SIAQ build, benches and sign-off
PYTHON ?= python3
CONFIGS := signoff/siaq.toml signoff/core.toml

.PHONY: all deps decks gmid trim demo layout test signoff check clean

all: decks layout

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

decks:
	$(PYTHON) benches/gen_decks.py

gmid: deps
	$(PYTHON) scripts/gmid.py

# nominal trim codes at typical, committed as benches/nominal_trim.json
trim: deps decks
	$(PYTHON) benches/make_trim.py

# the trimmed multiplication at typical, with a plot of its error surface
demo: deps decks
	$(PYTHON) scripts/demo.py

# the drawn core from its netlist, and its plot for the docs
layout:
	$(PYTHON) scripts/layout_core.py
	$(PYTHON) scripts/plot_layout.py

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if one of them does
signoff: decks layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
