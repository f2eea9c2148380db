CONFIG := signoff/fbar_osc.toml
CORNER ?= tt
JOBS ?= 8
BENCHES := osc negres spur trim pushing drift buffer_loop buffer_start

.PHONY: all setup test signoff bank $(BENCHES)

all: signoff

# circuit generated from its script
bank:
	python3 tools/gen_trim_bank.py circuit/trim_bank.spice

# python packages of the measurement program and its tests
setup:
	python3 -c 'import numpy' 2>/dev/null || python3 -m pip install --quiet numpy
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --quiet pytest

test: setup
	python3 -m pytest -q tests

signoff: setup
	signoff run $(CONFIG) -j $(JOBS)

# one bench at one corner while designing, e.g. make osc CORNER=ss_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)
