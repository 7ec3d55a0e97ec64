# ----------------------------------------------------------------------------
# Makefile  pintail-clock build, simulation and checks
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out signoff/corners.toml signoff/%.limits.toml,$(CONFIGS))

.PHONY: all deps sim check test lock signoff pending sweeps resistors pdm crossings clean

all: check

# ---------------------------------------------------------------- set-up
deps:
	@$(PYTHON) -c "import pytest, numpy, klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy klayout
	@command -v ngspice >/dev/null || { echo "ngspice not found"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff not found"; exit 1; }
	@command -v klayout >/dev/null || { echo "klayout not found"; exit 1; }

# ---------------------------------------------------------------- main job
# The oscillator at typical, 27 C, 1.2 V: trim search and frequency.
sim: deps
	$(SIGNOFF) sim signoff/pintail.toml drift --corner tt --samples 0

# ---------------------------------------------------------------- tests
test: deps
	$(PYTHON) -m pytest -q tests

lock:
	$(SIGNOFF) lock

signoff: deps layout
	@set -e; for config in $(RUNS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test lock layout signoff rules pending

# ---------------------------------------------------------------- design scripts
resistors: deps
	$(PYTHON) design/resistor_share.py --shares 0.90,0.92,0.925,0.93,0.935,0.94,0.95,0.96 > design/resistor_share.txt

pdm: deps
	$(PYTHON) design/pdm.py
	$(PYTHON) design/pdm.py --process tt --temp 125 --vdd 1.08
	$(PYTHON) design/pdm.py --process ff --temp 125 --vdd 1.08

# ---------------------------------------------------------------- layout
# The drawn OTA core, from the kit's PCells, to build/gds/pc_ota.gds.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: deps
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/pc_ota.py

# ---------------------------------------------------------------- layout rules
# LU.b and wide-metal spacing on the drawn OTA.  layout is phony because the
# layout/ directory would otherwise stand in for the built GDS.
.PHONY: rules layout
rules: layout
	$(PYTHON) layout/rules.py build/gds/pc_ota.gds

# ---------------------------------------------------------------- corner crossings
# Each block's shortest bench at the crossings of signoff/crossings/, outside
# CI; one chain a bench, corners in turn. Logs go to build/crossings/.
CROSSINGS       := ss_cold ff_hot_low ss_bcs ff_wcs sf fs
CROSS_BENCHES   := stab delay supply startup headroom
crossings: deps
	@mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do \
	  ( for corner in $(CROSSINGS); do \
	      $(SIGNOFF) sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	        > build/crossings/$${corner}_$$bench.log 2>&1 \
	        || echo "EXIT $$? of $$bench at $$corner (a missed row or a failed run)" >> build/crossings/$${corner}_$$bench.log; \
	    done ) & \
	done; wait
	@grep -h -E "^(row |EXIT)" build/crossings/*.log | sort

clean:
	rm -rf build
