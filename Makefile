# ----------------------------------------------------------------------------
# Makefile  pintail-clock build, simulation and checks
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out signoff/corners.toml signoff/%.limits.toml,$(CONFIGS))

.PHONY: all deps sim check test lock signoff pending sweeps resistors pdm clean

all: check

# ---------------------------------------------------------------- set-up
deps:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy
	@command -v ngspice >/dev/null || { echo "ngspice not found"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff not found"; exit 1; }

# ---------------------------------------------------------------- main job
# The oscillator at typical, 27 C, 1.2 V: trim search and frequency.
sim: deps
	$(SIGNOFF) sim signoff/pintail.toml drift --corner tt --samples 0

# ---------------------------------------------------------------- tests
test: deps
	$(PYTHON) -m pytest -q tests

lock:
	$(SIGNOFF) lock

signoff: deps
	@set -e; for config in $(RUNS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test lock signoff pending

# ---------------------------------------------------------------- design scripts
resistors: deps
	$(PYTHON) design/resistor_share.py --shares 0.90,0.92,0.925,0.93,0.935,0.94,0.95,0.96 > design/resistor_share.txt

pdm: deps
	$(PYTHON) design/pdm.py

clean:
	rm -rf build
