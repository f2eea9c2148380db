CONFIG := signoff/fbar_osc.toml
CORNER ?= tt
JOBS ?= 8
BENCHES := osc negres spur trim pushing drift buffer_loop buffer_start disable
LAYOUTS := trim_bank
PYTHON_EXE ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CROSSINGS := slow_cold,slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow
CROSSING_BENCHES := negres spur pushing trim buffer_loop buffer_start disable

.PHONY: all setup test signoff bank layout snapshots crossings $(BENCHES)

all: signoff

# circuit generated from its script
bank:
	python3 tools/gen_trim_bank.py circuit/trim_bank.spice

# drawn blocks, each from its own script, always redrawn
layout:
	mkdir -p build/gds
	for cell in $(LAYOUTS); do \
	    KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/$$cell.py || exit 1; \
	done

# pictures of the drawn blocks for the documents
snapshots: layout
	for cell in $(LAYOUTS); do \
	    $(PYTHON_EXE) layout/snapshot.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# python packages of the measurement program and its tests
setup:
	python3 -c 'import numpy' 2>/dev/null || python3 -m pip install --quiet numpy
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --quiet pytest

test: setup
	python3 -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG) -j $(JOBS)

# one bench at one corner while designing, e.g. make osc CORNER=ss_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings:
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings
