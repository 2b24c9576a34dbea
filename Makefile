# SIAQ build, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/siaq.toml

.PHONY: all deps decks gmid trim law demo test signoff check clean

all: decks

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

decks:
	$(PYTHON) benches/gen_decks.py

gmid: deps
	$(PYTHON) scripts/gmid.py

# nominal trim codes at typical, committed as benches/nominal_trim.json
trim: deps decks
	$(PYTHON) benches/make_trim.py

# law coefficient of the matched squarer loop over inversion level, at the five corners
law: deps
	$(PYTHON) benches/squarer_law.py

# the trimmed multiplication at typical, with a plot of its error surface
demo: deps decks
	$(PYTHON) scripts/demo.py

test: deps
	$(PYTHON) -m pytest -q tests

signoff: decks
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
