# Agoria build and test entry points

SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/agoria.toml
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)

.PHONY: all setup loop loop-full loop-step loop-fallback dco test test-python test-rtl signoff plots clean

all: test

# Python environment
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

EXTRACTED := build/layout/dco_extracted.spice

setup: $(VENV)/ready

# Main job: the loop in the two-run form at one corner
loop: setup $(EXTRACTED)
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop-$(CORNER)

# Long loop runs, recorded in doc/runs/: the whole loop on transistors for 100 cycles from preset
# codes, and the 0.2 % reference frequency step continued from the settling run (280 cycles)
loop-full: setup $(EXTRACTED)
	AGORIA_LOOP=full signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop-full-$(CORNER)

loop-step: setup $(EXTRACTED)
	AGORIA_LOOP=step signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop-step-$(CORNER)

# Fallback-mode loop at one corner, outside CI (bench/loop_fallback.toml)
loop-fallback: setup $(EXTRACTED)
	signoff sim bench/loop_fallback.toml loop_fallback --corner $(CORNER) --out build/loop-fallback-$(CORNER)

dco: setup $(EXTRACTED)
	signoff sim $(CONFIG) dco --corner $(CORNER) --out build/dco-$(CORNER)

# DCO layout from its klayout.db script (build/layout/dco.gds), and its picture in doc/
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout layout-plot layout-extracted
layout:
	$(KLAYOUT_PYTHON) layout/dco.py --output build/layout/dco.gds

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/dco.gds doc/layout.png --width 800

# Extracted DCO for simulation: Magic's netlist with its parallel unit transistors folded
# signoff/dco.toml names the folded netlist as its extracted view, so Magic's extraction runs from a
# copy without that line, which would otherwise be missing on a clean clone
$(EXTRACTED): layout/dco.py layout/merge_units.py spice/dco.spice signoff/dco.toml
	$(MAKE) layout-extracted

layout-extracted: layout
	sed '/^extracted = /d' signoff/dco.toml > build/layout/extract.toml
	signoff extract build/layout/extract.toml dco
	python3 layout/merge_units.py build/extracted/dco.spice build/layout/dco_extracted.spice

# Kick on the source gate from the code lines of one code step, on the extracted DCO (tests/test_gate_coupling.py
# judges it); the overdrive is the source's Vgs - Vth at tt from an operating point of bias and DCO
SOURCE_OVERDRIVE ?= 0.200
.PHONY: layout-coupling
layout-coupling: $(EXTRACTED)
	python3 layout/gate_coupling.py $(EXTRACTED) --overdrive $(SOURCE_OVERDRIVE)

# Injection timing with its eight mismatch samples at one corner (bench/timing.toml)
.PHONY: timing
timing: setup $(EXTRACTED)
	signoff sim bench/timing.toml timing --corner $(CORNER) --out build/timing-$(CORNER)

# Supply-ripple bench at one corner
supply: setup
	signoff sim $(CONFIG) supply --corner $(CORNER) --out build/supply-$(CORNER)

# Each block's shortest bench at the corner crossings (bench/crossings.toml), one ngspice process at a
# time, in order of risk; each run's log records the revision of the extracted DCO that it used. A cold
# start takes the DCO ladder of the dco run at its corner earlier in the same list, so that ladder is
# simulated once.
CROSSINGS_LADDER := ss_lowrc_n40C_1v71:-40 ss_lowrc_n40C_1v89:-40 ss_lowrc_125C_1v71:125 ss_lowrc_125C_1v89:125 \
	ff_highrc_n40C_1v71:-40 ff_highrc_n40C_1v89:-40 ff_highrc_125C_1v71:125 ff_highrc_125C_1v89:125
CROSSINGS ?= $(foreach point,$(CROSSINGS_LADDER),dco:$(word 1,$(subst :, ,$(point))):temp=$(word 2,$(subst :, ,$(point)))) \
	$(foreach point,$(CROSSINGS_LADDER),coldstart:$(word 1,$(subst :, ,$(point)))) \
	pulse:ss_lowrc_125C_1v71 dco:ss_n40C_1v89:temp=-40 dco:ff_125C_1v71:temp=125 \
	pulse:ss_n40C_1v71 pulse:ff_125C_1v71 pulse:ff_highrc_n40C_1v89 \
	pulse:ss_n40C_1v89 pulse:ss_lowrc_125C_1v89 blocks:ss_n40C_1v71 blocks:ff_125C_1v71 \
	blocks:ss_lowrc_125C_1v71 blocks:ff_highrc_n40C_1v89 blocks:ss_n40C_1v89 blocks:ss_lowrc_125C_1v89 \
	blocks:ff_highrc_n40C_1v71 power:ss_n40C_1v71 power:ff_125C_1v71 power:ss_lowrc_125C_1v71 \
	power:ff_highrc_n40C_1v89 model:ss_n40C_1v71
.PHONY: crossings
crossings: setup $(EXTRACTED)
	@mkdir -p build/crossings; status=0; measured=" "; for run in $(CROSSINGS); do \
		IFS=: read -r bench corner at <<< "$$run"; out=build/crossings/$$bench-$$corner; \
		dco="$(EXTRACTED) $$(sha256sum $(EXTRACTED) | cut -c1-12)"; \
		git diff --quiet HEAD -- spice/dco.spice spice/bias.spice layout || dco="$$dco (DCO or bias source changed since HEAD)"; \
		table=""; case "$$bench:$$measured" in coldstart:*" $$corner "*) \
			table=$$(ls $(CURDIR)/build/crossings/dco-$$corner/spec/dco/*/dco_table.csv | head -n 1);; esac; \
		AGORIA_DCO_TABLE=$$table AGORIA_SPICE_PROCESSES=1 signoff sim bench/crossings.toml $$bench --corner $$corner \
			$${at:+--at $$at} -j 1 --out $$out > $$out.out 2>&1 && { [ "$$bench" != dco ] || measured="$$measured$$corner "; } \
			|| status=1; \
		echo "# $$dco at start, $$(sha256sum $(EXTRACTED) | cut -c1-12) at end" >> $$out.out; \
		cat $$out.out; done; exit $$status

# Start-up at ss, 1.71 V and -40 C from enable through the band search, logic in d_cosim, outside
# CI (bench/startup.toml): the DCO bench's band table at that corner first, then the start-up run
STARTUP_CORNER := ss_n40C_1v71
STARTUP_N ?= 12
.PHONY: startup
startup: setup $(EXTRACTED)
	AGORIA_SPICE_PROCESSES=1 signoff sim bench/startup.toml dco --corner $(STARTUP_CORNER) --at temp=-40 \
		--out build/startup-dco
	table=$$(ls build/startup-dco/spec/dco/$(STARTUP_CORNER)*/dco_table.csv | head -n 1); \
		AGORIA_DCO_TABLE=$(CURDIR)/$$table AGORIA_STARTUP_N=$(STARTUP_N) signoff sim bench/startup.toml startup --corner $(STARTUP_CORNER) \
		--out build/startup-n$(STARTUP_N)

# Unit tests and logic benches
test: test-python test-rtl

test-python: setup
	$(PY) -m pytest -q tests

test-rtl: setup
	bash tb/run_rtl_tests.sh

# Whole logic bench: reset test and every cocotb case around the model
logic: setup
	bash tb/logic_bench.sh

# Stock OpenROAD flow on the logic (detailed routing on every core), results in build/orfs
.PHONY: flow
flow:
	bash flow/run.sh build/orfs

# Model bench at one corner; model-cases also copies its tables to tests/cases/plant_$(CORNER).json,
# and phase-noise-plot draws doc/phase_noise.png from the typical corner's run
model: setup
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model-$(CORNER)

model-cases: setup
	AGORIA_WRITE_CASES=1 signoff sim $(CONFIG) model --corner $(CORNER) --out build/model-$(CORNER)

MODEL_RUN ?= build/model-tt_025C_1v80
phase-noise-plot: setup
	$(PY) bench/plot_phase_noise.py $(MODEL_RUN)/spec/model/tt_025C_1v80/phase_noise_n10.json --run "run $(MODEL_RUN)"

signoff: setup $(EXTRACTED)
	signoff run $(CONFIG) -j $(JOBS)

# Plots for doc/, from the runs of `make dco` and `make loop` at the typical corner
LOOP_RUN ?= make loop
plots: setup
	$(PY) bench/plot_dco.py build/dco-tt_025C_1v80/spec/dco/tt_025C_1v80_temp_-40/dco_table.csv \
		--corner "tt_025C_1v80 at -40 C" --view "extracted layout" --output doc/dco_tuning.png
	$(PY) bench/plot_loop.py build/loop-tt_025C_1v80/spec/loop/tt_025C_1v80/loop_trace.csv doc/lock_transient.png \
		"Loop bench, tt, N = 10, extracted DCO ($(LOOP_RUN))"

clean:
	rm -rf build/signoff build/loop-* build/dco-* build/rtl
