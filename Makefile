CONFIG := signoff/fbar_osc.toml
CORNER ?= tt
JOBS ?= 8
PYTHON_EXE ?= python3
BENCHES := headroom osc negres spur trim pushing drift bias_loop buffer_loop buffer_start disable model
CROSSINGS := slow_cold,slow_cold_high,fast_hot_low,fast_hot_high,slow_passives_fast,fast_passives_slow
CROSSING_BENCHES := headroom osc negres spur pushing trim bias_loop buffer_loop buffer_start disable
LAYOUTS := pierce_amp trim_bank
PLOT_CORNERS := tt,ss_cold,ss_hot,ff_cold
RUNNING_CASES := tt_code0 tt_code127 ss_code0 ss_code127 ff_code0 ff_code127
PAD_CAPS := 50f,100f,150f,200f,225f,250f,275f,300f,400f,500f
PAD_CAPS_TRIM := 50f,60f,70f,80f,85f,90f,95f,100f
REFERENCE_CURRENTS := 12u,14u,16u,17u,18u,19u,20u,21u,22u,23u,24u,26u,28u
comma := ,
empty :=
space := $(empty) $(empty)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all setup test signoff results bank layout pex pictures plots crossings integration code_change running sar_reset sar_flow $(BENCHES)

all: signoff

# circuit generated from its script
bank:
	python3 tools/gen_trim_bank.py circuit/trim_bank.spice

# layouts drawn from the schematics' sizes
layout: $(LAYOUTS:%=build/gds/%.gds)

# the kit's pcells write their preprocessed code to the temporary folder, so each
# drawing gets its own to let two builds run at once
build/gds/%.gds: layout/%.py circuit/%.spice
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(PYTHON_EXE) layout/$*.py

# the bank is drawn from its per-unit form
build/trim_bank_units.spice: tools/gen_trim_bank.py
	mkdir -p build
	python3 tools/gen_trim_bank.py --units $@

build/gds/trim_bank.gds: layout/trim_bank.py build/trim_bank_units.spice
	mkdir -p build/gds
	mkdir -p build/tmp/trim_bank
	TMPDIR=$(CURDIR)/build/tmp/trim_bank KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/trim_bank.py

# extracted by signoff, reduced for the macro's runs
pex: $(LAYOUTS:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds circuit/%.spice tools/reduce_netlist.py signoff/%.toml
	mkdir -p build/pex
	signoff extract signoff/$*.toml $*
	python3 tools/reduce_netlist.py build/extracted/$*.spice circuit/$*.spice $@

pictures: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ 700

# datasheet plots from runs of their own, outside CI
plots: setup pex
	signoff sim bench/plots.toml trim --corner $(PLOT_CORNERS) --samples 0 -j 2 --out build/plots/trim
	signoff sim bench/plots.toml osc pushing_sweep drift disable --corner tt --samples 0 -j 2 --out build/plots/tt
	python3 tools/plots.py build/plots doc

# python packages of the measurement program, the plots and the tests
setup:
	python3 -c 'import numpy' 2>/dev/null || python3 -m pip install --quiet numpy
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --quiet pytest

test: setup
	python3 -m pytest -q tests

signoff: setup pex
	mkdir -p build/results
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -j $(JOBS) --out build/signoff/$$name || exit 1; \
	    cp build/signoff/$$name/spec/values.csv build/results/$$name.csv; \
	    cp build/signoff/$$name/spec/table.md build/results/$$name.md; \
	done

# row tables of the README and the datasheet from one run's signoff tables,
# e.g. make results RUN="the CI run of 1234abc"
results:
	@test -n "$(RUN)" || { echo 'make results needs RUN, the run that gave build/results' >&2; exit 1; }
	ls build/results/*.csv >/dev/null
	rm -f doc/results/*.csv
	mkdir -p doc/results
	cp build/results/*.csv doc/results/
	printf '%s\n' "$(RUN)" > doc/results/run.txt
	python3 tools/results.py doc/results "$(RUN)" README.md doc/datasheet.rst

# one bench at one corner while designing, e.g. make osc CORNER=ss_hot
$(BENCHES): pex
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: pex
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# figures an integrator sizes against, outside CI, e.g. make integration JOBS=4. it took
# 24 minutes on 2 jobs of a loaded machine, 13 of them in the disable run at the end.
# rows missed at the far end of a sweep are what the sweep looks for, so signoff's
# exit status is ignored here and tools/integration.py fails on a run with no figure
integration: pex
	rm -rf build/integration
	-signoff sim bench/integration.toml trim --corner $(PLOT_CORNERS) --samples 0 -j $(JOBS) \
	    --at cpad=$(PAD_CAPS_TRIM) --out build/integration/pad_trim
	-signoff sim bench/integration.toml negres pushing spur --corner $(PLOT_CORNERS) --samples 0 -j $(JOBS) \
	    --at cpad=$(PAD_CAPS) --out build/integration/pad
	-signoff sim bench/integration.toml negres pushing iref_pin --corner $(PLOT_CORNERS) --samples 0 -j $(JOBS) \
	    --at reference_current=$(REFERENCE_CURRENTS) --out build/integration/iref
	-signoff sim bench/integration.toml pin_cap --corner tt --samples 0 --out build/integration/pin_cap
	-signoff sim bench/crossings.toml disable --corner fast_hot_high --samples 0 --out build/integration/disable
	python3 tools/integration.py build/integration

# trim controller: reset test in Icarus, stock flow with its timing at both corners
sar_reset:
	bash bench/sar_reset.sh

sar_flow:
	bash flow/run.sh

# msb set while running, settling against the controller's wait, outside CI
code_change: pex
	signoff sim bench/code_change.toml code_change --corner tt --samples 0 --out build/code_change

# running frequency on transistors at two steps, extrapolated to zero step, outside CI
running: pex
	signoff sim bench/running.toml running --samples 0 -j $(JOBS) --out build/running \
	    --corner $(subst $(space),$(comma),$(foreach case,$(RUNNING_CASES),$(case)_5ps $(case)_2p5ps))
	rm -f build/running/figures.txt
	for case in $(RUNNING_CASES); do \
	    echo "case = $$case" >> build/running/figures.txt; \
	    python3 tools/runfreq.py build/running/spec/running/$${case}_5ps/running.raw 5e-12 \
	        build/running/spec/running/$${case}_2p5ps/running.raw 2.5e-12 \
	        >> build/running/figures.txt || exit 1; \
	done
	cat build/running/figures.txt
