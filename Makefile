# ---------------------------------------------------------------------------
# Makefile   VILMO build, duty cycle and sign-off
# ---------------------------------------------------------------------------
VENV    := build/venv
GDS     := build/gds/vilmo_ea.gds build/gds/vilmo_pass.gds
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# post scripts and command benches call python3, which must be the venv's
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv layout cycle budget test check signoff pending crossings clean

all: check

# python environment
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/.done

# drawn core, GDS never committed
$(GDS) &: layout/vilmo_core.py
	$(PYTHON_EXE) layout/vilmo_core.py build/gds

layout: $(GDS)

# whole duty cycle at typical
cycle: venv layout
	signoff sim signoff/vilmo.toml cycle --corner tt

# error budget table
budget: venv
	$(PYTHON) -m vilmo.budget

# unit tests
test: venv
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: venv layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
