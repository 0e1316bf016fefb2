# moire-trip: a trimmed, sampled brown-out monitor hard macro on SKY130.
#
#   make demo     the monitor at typical through a slow VMON ramp at codes 0, 32 and 63: trip and
#                 release points, and build/demo/ramp.png
#   make check    the tests, then `signoff run` on every configuration in signoff/
#   make test     the tests alone (pytest, and the generated array against its generator)
#   make blocks   the block benches of benches/blocks at tt, ss_cold and ff_hot
#   make plots    the PNGs in docs/ (one clock cycle, the ramp)
#
# Needs: ngspice (with libngspice), signoff, $PDK_ROOT with sky130A, python3 with numpy, pytest and
# matplotlib (.ci/run installs the Python packages).

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: demo check test signoff blocks plots array

demo:
	$(PYTHON) -m moire.demo

test:
	$(PYTHON) tools/gen_array.py --check
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

check: test
	mkdir -p build
	$(MAKE) signoff

array:
	$(PYTHON) tools/gen_array.py

blocks:
	$(PYTHON) -m moire.blocks

plots:
	$(PYTHON) -m moire.plots
