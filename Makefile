CONFIG := signoff/fbar_osc.toml
CORNER ?= tt
JOBS ?= 8
PYTHON_EXE ?= python3
BENCHES := osc negres spur trim pushing drift buffer_loop buffer_start

.PHONY: all setup test signoff bank layout-amp picture-amp $(BENCHES)

all: signoff

# circuit generated from its script
bank:
	python3 tools/gen_trim_bank.py circuit/trim_bank.spice

# layout drawn from the schematic's sizes
layout-amp: build/gds/pierce_amp.gds

build/gds/pierce_amp.gds: layout/pierce_amp.py circuit/pierce_amp.spice
	$(PYTHON_EXE) layout/pierce_amp.py

picture-amp: doc/pierce_amp_layout.png

doc/pierce_amp_layout.png: build/gds/pierce_amp.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ 700

# python packages of the measurement program and its tests
setup:
	python3 -c 'import numpy' 2>/dev/null || python3 -m pip install --quiet numpy
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --quiet pytest

test: setup
	python3 -m pytest -q tests

signoff: setup layout-amp
	signoff run $(CONFIG) -j $(JOBS)

# one bench at one corner while designing, e.g. make osc CORNER=ss_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)
