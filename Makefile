# ---------------------------------------------------------------------------
# Makefile   VILMO build, duty cycle and sign-off
# ---------------------------------------------------------------------------
VENV    := build/venv
GDS     := build/gds/vilmo_ea.gds build/gds/vilmo_pass.gds
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# post scripts and command benches call python3, which must be the venv's
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv layout extracted model rtl synth array cycle budget test check signoff gatelevel pending crossings records clean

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

# extracted core with its parallel fingers merged, simulated by signoff/vilmo.toml
MERGED := build/merged/vilmo_ea.spice build/merged/vilmo_pass.spice

$(MERGED) &: $(GDS) vilmo/merge.py | venv
	signoff extract signoff/vilmo_core.toml vilmo_ea vilmo_pass
	$(PYTHON) -m vilmo.merge build/extracted/vilmo_ea.spice build/merged/vilmo_ea.spice
	$(PYTHON) -m vilmo.merge build/extracted/vilmo_pass.spice build/merged/vilmo_pass.spice

extracted: $(MERGED)

# behavioural model, loaded by every simulation through [spice] osdi
OSDI := build/model/vilmo.osdi

$(OSDI): model/vilmo.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(OSDI)

# VILMO-D controller: its RTL for d_cosim in the function benches, its
# synthesised netlist on the cells' transistors for the gate-level benches,
# and the switch array typed out by its script, against the committed copy
D := build/vilmo_d

$(D)/vilmo_d_ctrl.vvp: rtl/vilmo_d_ctrl_cosim.sv rtl/vilmo_d_ctrl.sv
	@mkdir -p $(D)
	iverilog -g2012 -s vilmo_d_ctrl_cosim -o $@ $^

rtl: $(D)/vilmo_d_ctrl.vvp

$(D)/vilmo_d_ctrl.gl.v: rtl/vilmo_d_ctrl.sv rtl/vilmo_d_synth.tcl
	yosys -q -c rtl/vilmo_d_synth.tcl

$(D)/vilmo_d_ctrl_gl.spice: $(D)/vilmo_d_ctrl.gl.v vilmo_d/gatelevel.py | venv
	$(PYTHON) -m vilmo_d.gatelevel

synth: $(D)/vilmo_d_ctrl_gl.spice

$(D)/vilmo_d_array.spice: spice/vilmo_d_array.py
	@mkdir -p $(D)
	python3 spice/vilmo_d_array.py $@

array: $(D)/vilmo_d_array.spice

# whole duty cycle at typical
cycle: venv extracted model
	signoff sim signoff/vilmo.toml cycle --corner tt

# error budget table
budget: venv extracted model
	$(PYTHON) -m vilmo.budget
	$(PYTHON) -m vilmo_d.budget

# unit tests
test: venv extracted model rtl synth array
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, one after the other
signoff: venv extracted model rtl synth array
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# VILMO-D with its controller on the cells' transistors, outside CI: ground
# current, shutdown current and the gate-level re-wake (design note 59);
# the rows that miss stand in signoff/pending
gatelevel: venv rtl synth array
	-signoff run signoff/gatelevel/vilmo_d_gl.toml > build/gatelevel.log 2>&1
	cat build/gatelevel.log

# process and passive crossings, outside CI, recorded in doc/crossings.md
crossings: venv extracted
	-signoff run signoff/crossings/vilmo_crossings.toml > build/crossings.log 2>&1
	$(PYTHON) -m vilmo.crossings build/signoff/vilmo_crossings build/crossings.log > build/crossings.md
	cp build/crossings.md doc/crossings.md

# long duty-cycle records on the model fitted at each corner, outside CI,
# recorded in doc/records.md with their failures
RECORD_CORNERS := tt slow_cold fast_hot

records: venv extracted model
	-@for corner in $(RECORD_CORNERS); do \
	  signoff sim signoff/vilmo.toml model --corner $$corner -j 2 --out build/records/model_$$corner; \
	  run=build/records/model_$$corner/spec/model/$$corner; \
	  $(PYTHON) -m vilmo.records run --header $$run/header.spice --card $$run/vilmo_model.lib \
	    --corner $$corner --cycles 1000 --seed 1 --folder build/records/$$corner; done
	@$(PYTHON) -m vilmo.records report $(addprefix build/records/,$(RECORD_CORNERS)) \
	  --run "make records" --commit $$(git rev-parse --short HEAD) > build/records.md; \
	  status=$$?; cp build/records.md doc/records.md; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
