# BAGEL build

SHELL := /bin/bash
PYTHON_EXE ?= /opt/eda/bin/python3
VENV = build/venv
VENV_STAMP = $(VENV)/.installed
BAGEL = $(VENV)/bin/bagel
GEO = build/core/bagel-geo
NPROC := $(shell nproc)
SIGNOFF_CONFIG = signoff/bagel.toml

# Cells as bagel_NAME_DRIVE
CELLS = bagel_fa14_1
GDS = $(CELLS:%=build/gds/%.gds)

# Split NAME_DRIVE into its parts
drive_of = $(lastword $(subst _, ,$(1)))
name_of = $(patsubst %_$(call drive_of,$(1)),%,$(1))

# Run a stage, then print its wall time and the CPU time of its children.
# Call times in the shell that ran the stage, because a pipe or command substitution forks and sees no child time.
stage = start=$$EPOCHREALTIME; $(2); status=$$?; \
	times_file=$$(mktemp); times > $$times_file; \
	awk -v stage='$(1)' -v start=$$start -v end=$$EPOCHREALTIME -v status=$$status \
	  'function seconds(t, parts) { split(t, parts, /[ms]/); return parts[1] * 60 + parts[2] } \
	   NR == 2 { printf "stage %s: %.1f s wall, %.2f core-minutes, exit %d\n", stage, end - start, (seconds($$1) + seconds($$2)) / 60, status }' \
	  $$times_file; \
	rm -f $$times_file; exit $$status

.PHONY: lib venv core cells test signoff ci clean

lib: core
	@$(MAKE) --no-print-directory cells

venv: $(VENV_STAMP)

$(VENV_STAMP): pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -e '.[test]'
	$(VENV)/bin/python -c 'import klayout.db'
	touch $@

core:
	cmake -S . -B build/core -DCMAKE_BUILD_TYPE=Release
	cmake --build build/core -j$(NPROC)

$(GEO):
	@$(MAKE) --no-print-directory core

cells: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.stick $(GEO) $(VENV_STAMP)
	$(BAGEL) cell $(call name_of,$(*:bagel_%=%)) --drive $(call drive_of,$*) --out $@ \
	  --lef build/views/lef/$*.lef --shapes build/shapes/$*.tsv

cells/%.stick:
	@echo "stick file $@ is missing" >&2; exit 1

test: venv core
	ctest --test-dir build/core --output-on-failure
	$(VENV)/bin/python -m pytest -q tests

signoff: lib
	signoff run $(SIGNOFF_CONFIG)

ci:
	@$(call stage,build,$(MAKE) --no-print-directory lib)
	@$(call stage,test,$(MAKE) --no-print-directory test)
	@status=0; ( $(call stage,signoff,signoff run $(SIGNOFF_CONFIG)) ) || status=$$?; \
	  echo "signoff/pending:"; if [ -f signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi; \
	  exit $$status

clean:
	rm -rf build
