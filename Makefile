# moire-trip: a trimmed, sampled brown-out monitor hard macro on SKY130.
#
#   make demo     the monitor at typical through a slow VMON ramp at codes 0, 32 and 63: trip and
#                 release points, and build/demo/ramp.png
#   make check    the tests, the drawn core, then `signoff run` on every configuration in signoff/
#   make test     the tests alone (pytest, and the generated array against its generator)
#   make layout   the drawn core, build/layout/core.gds (layout/core.py, klayout.db)
#   make extract  its extraction by signoff (LVS-matched), build/extracted/core.spice
#   make wiring   VBOT's, X's and Y's wiring capacitance in that extraction, each other net's share
#   make blocks   the block benches of benches/blocks at tt, ss_cold and ff_hot
#   make plots    the PNGs in doc/ that come from simulation (one clock cycle, the reference cycle)
#   make transfer the trip point at every code from the model, 3 corners x -20/85 C (doc/transfer.*)
#   make layout-png  doc/core-layout.png, a picture of the drawn core
#
# Both README commands (demo, check) make their own Python environment first: a venv under
# build/venv with numpy, pytest and matplotlib, which the benches' scripts also run in (its bin/
# goes first on PATH, so signoff's `python3` is the venv's). Needs on the machine: ngspice (with
# libngspice), signoff, $PDK_ROOT with sky130A, python3 with venv, and $PYTHON_EXE (a Python with
# the klayout module) for the layout.

VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# signoff's parallel runs: one a core. Each run's seconds grow with the runs beside it (about 20 to
# 25 % at 8 at once against 4 on this machine), and CI's budget counts them at 8.
JOBS ?= $(shell nproc)

.PHONY: demo check test signoff blocks plots array layout layout-png extract wiring venv views transfer datasheet

venv: $(VENV)/.ready

$(VENV)/.ready:
	@echo "== making the Python environment $(VENV) (numpy, pytest, matplotlib)"
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q numpy pytest matplotlib
	touch $@

demo: venv extract
	$(PY) -m moire.demo

test: venv
	$(PY) tools/gen_array.py --check
	$(PY) -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/core.py --out build/layout/core.gds

# both views of the array from its one source of unit counts: cells/array.spice from
# tools/gen_array.py (standard library only, so no venv), then the drawn core (the trim4_half fault's
# build in signoff/monitor.toml)
views:
	python3 tools/gen_array.py
	$(MAKE) layout

extract: layout
	signoff extract signoff/monitor.toml core

wiring: venv extract
	$(PY) -m moire.wiring build/extracted/core.spice vbot x y

layout-png:
	$(PYTHON_EXE) layout/core.py --out build/layout/core.gds --png doc/core-layout.png

signoff: venv layout
	@mkdir -p build
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

check: test
	$(MAKE) signoff

array: venv
	$(PY) tools/gen_array.py

blocks: venv
	$(PY) -m moire.blocks

# the datasheet's transfer curve: the model bench at 3 corners x -20/85 C, the model's trip point at
# every code (doc/transfer.csv, doc/transfer.png); about 2 minutes on 6 cores
transfer: venv layout
	$(PY) -m moire.transfer

plots: venv extract
	$(PY) -m moire.plots

# the datasheet's figures at the ports (benches ports, firstflag, clkstop): FLAG's delay after CLK,
# the charge drawn from VMON and VREF, the first valid decision, CLK standing still
datasheet: venv extract
	signoff sim signoff/monitor.toml ports --corner tt,ss_cold,ff_hot --out build/datasheet/ports -j $(JOBS)
	signoff sim signoff/monitor.toml ports --corner tt --at vmon_cdec=1e-11,1e-10 --out build/datasheet/decoupled -j $(JOBS)
	signoff sim signoff/monitor.toml firstflag --corner tt,ss_cold,ff_hot --at vmon_level=0,1.0,1.5 --out build/datasheet/firstflag -j $(JOBS)
	signoff sim signoff/monitor.toml clkstop --corner tt,ss_cold,ff_hot --out build/datasheet/clkstop -j $(JOBS)
