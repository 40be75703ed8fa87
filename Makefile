# ---------------------------------------------------------------------------
# Makefile   VILMO build, duty cycle and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cycle budget test check signoff pending clean

all: check

# whole duty cycle at typical
cycle:
	signoff sim signoff/vilmo.toml cycle --corner tt

# error budget table
budget:
	$(PYTHON) -m vilmo.budget

# unit tests
test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
