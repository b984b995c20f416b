# ==============================================================================
# Makefile - Hokrel setup, benches, tests and sign-off
# ==============================================================================
SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
SIGNOFF ?= signoff
RUNS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1

.PHONY: setup benches layout layout-png read model-fit curves offset200 crossings bist flow test signoff pending check clean

# system and Python packages
setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	DEBIAN_FRONTEND=noninteractive apt-get update -q
	DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends make git python3 python3-venv python3-pip
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@for tool in ngspice iverilog vvp yosys openroad magic klayout $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing OpenROAD flow scripts: FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }
	touch $@

# generated decks
benches: setup
	$(PYTHON) -m hokrel.benches

# drawn read column: GDS, .mag and extraction under build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/hokrel_column.gds
build/layout/hokrel_column.gds: layout/hokrel_column.tcl
	@command -v magic >/dev/null || { echo "missing tool: magic" >&2; exit 1; }
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/hokrel_column.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	grep "magic drc" build/layout/magic.log

# main job, read bench at typical
read: benches layout
	$(SIGNOFF) sim signoff/hokrel.toml read --corner tt

# model parameters of every corner from the last sign-off run (make check)
model-fit: setup
	$(PYTHON) -m hokrel.fit build/signoff/hokrel/spec model/hokrel_fit.svh

# datasheet curves from the last sign-off run (make check)
curves: setup
	$(PYTHON) -m hokrel.curves --spec build/signoff/hokrel/spec --out doc

# amplifier offset over 200 seeded samples, outside CI
offset200: setup
	$(SIGNOFF) sim signoff/hokrel.toml offset --corner tt --samples 200 --out build/signoff/offset200

# each bench's shortest run at the crossings of the supply and temperature
# ranges, and with the passives set against the transistors, outside CI
crossings: benches
	bash sweeps/crossings.sh

# March C- self-test bench on the model, fault coverage on stdout
bist: setup
	$(PYTHON) -m hokrel.bist

# self-test controller through ORFS to routing, slack and violations on stdout
flow:
	bash flow/run.sh

test: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: benches layout
	@mkdir -p build
	@status=0; for config in $(RUNS); do \
	  $(SIGNOFF) run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  test $${PIPESTATUS[0]} -eq 0 || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Layout pictures
# ------------------------------------------------------------------------------
# LATCH_BOX is the sense amplifier's latch pair with its TAIL lines, in the
# column's um
COLUMN_GDS ?= build/layout/hokrel_column.gds
PYTHON_EXE ?= python3
LATCH_BOX  ?= 0 -14.2 6.4 -10.2

.PHONY: layout-png
layout-png: $(COLUMN_GDS)
	$(PYTHON_EXE) hokrel/layout_png.py $(COLUMN_GDS) --latch $(LATCH_BOX) --out doc
