# ==============================================================================
# Makefile - Hokrel benches, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all benches read test signoff pending check clean

all: benches

# generated decks
benches:
	$(PYTHON) -m hokrel.benches

# main job, read bench at typical
read: benches
	$(SIGNOFF) sim signoff/hokrel.toml read --corner tt

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: benches
	@mkdir -p build
	@status=0; for config in $(RUNS); do \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
