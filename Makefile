# Agoria build and test entry points

SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/agoria.toml
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)

.PHONY: all setup loop loop-full loop-step dco test test-python test-rtl signoff plots clean

all: test

# Python environment
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/ready

# Main job: the loop in the two-run form at one corner
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop-$(CORNER)

# Long loop runs, recorded in doc/runs/: the whole loop on transistors for 100 cycles from preset
# codes, and the 0.2 % reference frequency step continued from the settling run (about 270 cycles)
loop-full: setup
	AGORIA_LOOP=full signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop-full-$(CORNER)

loop-step: setup
	AGORIA_LOOP=step signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop-step-$(CORNER)

dco: setup
	signoff sim $(CONFIG) dco --corner $(CORNER) --out build/dco-$(CORNER)

# Supply-ripple bench at one corner
supply: setup
	signoff sim $(CONFIG) supply --corner $(CORNER) --out build/supply-$(CORNER)

# Unit tests and logic benches
test: test-python test-rtl

test-python: setup
	$(PY) -m pytest -q tests

test-rtl: setup
	bash tb/run_rtl_tests.sh

# Whole logic bench: reset test and every cocotb case around the model
logic: setup
	bash tb/logic_bench.sh

# Model bench at one corner; model-cases also copies its tables to tests/cases/plant_$(CORNER).json,
# and phase-noise-plot draws doc/phase_noise.png from the typical corner's run
model: setup
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model-$(CORNER)

model-cases: setup
	AGORIA_WRITE_CASES=1 signoff sim $(CONFIG) model --corner $(CORNER) --out build/model-$(CORNER)

phase-noise-plot: setup
	$(PY) bench/plot_phase_noise.py build/model-tt_025C_1v80/spec/model/tt_025C_1v80/phase_noise_n10.json --run "schematic block runs"

signoff: setup
	signoff run $(CONFIG) -j $(JOBS)

# Plots for doc/, from the runs of `make dco` and `make loop` at the typical corner
plots: setup
	$(PY) bench/plot_dco.py build/dco-tt_025C_1v80/spec/dco/tt_025C_1v80_temp_-40/dco_table.csv \
		--corner "tt_025C_1v80 at -40 C" --output doc/dco_tuning.png
	$(PY) bench/plot_loop.py build/loop-tt_025C_1v80/spec/loop/tt_025C_1v80/loop_trace.csv doc/lock_transient.png \
		"Loop bench, tt_025C_1v80, N = 10 (schematic): settling run | all-transistor run"

clean:
	rm -rf build/signoff build/loop-* build/dco-* build/rtl
