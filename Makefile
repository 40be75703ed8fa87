# ---------------------------------------------------------------------------
# Makefile   VILMO build, duty cycle and sign-off
# ---------------------------------------------------------------------------
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# post scripts and command benches call python3, which must be the venv's
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv cycle budget test check signoff pending clean

all: check

# python environment
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/.done

# whole duty cycle at typical
cycle: venv
	signoff sim signoff/vilmo.toml cycle --corner tt

# error budget table
budget: venv
	$(PYTHON) -m vilmo.budget

# unit tests
test: venv
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: venv
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
