# BAGEL build

SHELL := /bin/bash
VENV = build/venv
VENV_STAMP = $(VENV)/.installed
BAGEL = $(VENV)/bin/bagel
GEO = build/core/bagel-geo
# Inner jobs follow the caller's -j: none runs one job, a bare -j runs one a core
JOBS = $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),$(if $(filter -j,$(MAKEFLAGS)),$(shell nproc),1))
SIGNOFF_CONFIG = signoff/bagel.toml

# Cells as bagel_NAME_DRIVE
CELLS = bagel_fa14_1 bagel_fa28_1 bagel_xor2tf_1 bagel_xnor2tf_1 bagel_mux2pg_1
GDS = $(CELLS:%=build/gds/%.gds)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)

# Liberty corners of the specification
CORNERS = typ_1p20V_25C slow_1p08V_125C slow_1p08V_m40C fast_1p32V_m40C
TYPICAL_LIB = build/views/lib/bagel_typ_1p20V_25C.lib
LIBS = $(CORNERS:%=build/views/lib/bagel_%.lib)
VERILOG = $(CELLS:%=build/views/verilog/%.v)
CDL = build/views/cdl/bagel.cdl
CHAR_SOURCES = bagel/char.py bagel/liberty.py bagel/views.py bagel/boolexpr.py bagel/jobserver.py

# Kit cells characterised to test the characteriser against the kit's tables
KITREF_CELLS = sg13g2_inv_1,sg13g2_xor2_1,sg13g2_mux2_1
KITREF_LIB = build/kitref/lib/kitref_typ_1p20V_25C.lib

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

.PHONY: lib venv core cells prims views-typ corners last-slew kitref views benches datasheets block test signoff provenance ci clean

# One graph for every goal, so that parallel goals never make one file twice
lib: cells views-typ

views-typ: $(TYPICAL_LIB) $(VERILOG) $(CDL)

venv: $(VENV_STAMP)

$(VENV_STAMP): pyproject.toml
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name the Python that has the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -e '.[test]'
	$(VENV)/bin/python -c 'import klayout.db'
	touch $@

core:
	cmake -S . -B build/core -DCMAKE_BUILD_TYPE=Release
	+cmake --build build/core

$(GEO): CMakeLists.txt $(wildcard core/src/*.cpp core/include/bagel/*.hpp)
	+@$(MAKE) --no-print-directory core

cells: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.stick $(GEO) $(VENV_STAMP)
	$(BAGEL) cell $(call name_of,$(*:bagel_%=%)) --drive $(call drive_of,$*) --out $@ \
	  --lef build/views/lef/$*.lef --shapes build/shapes/$*.tsv

# Primitive instances that signoff/prims.toml signs off, each with its bagel-geo prim arguments
PRIMS = bagel_prim_tgate_min bagel_prim_tgate_max bagel_prim_mosstack_1 bagel_prim_mosstack_4 bagel_prim_xpair bagel_prim_tap
PRIM_ARGS_bagel_prim_tgate_min = tgate --wn 0.3 --wp 0.3
PRIM_ARGS_bagel_prim_tgate_max = tgate --wn 0.7 --wp 0.975
PRIM_ARGS_bagel_prim_mosstack_1 = mosstack --wn 0.5 --wp 0.8 --fingers 1
PRIM_ARGS_bagel_prim_mosstack_4 = mosstack --wn 0.5 --wp 0.8 --fingers 4
PRIM_ARGS_bagel_prim_xpair = xpair --wn 0.3 --wp 0.4
PRIM_ARGS_bagel_prim_tap = tap --sites 2

prims: $(PRIMS:%=build/prims/%.gds)

build/prims/%.gds: $(GEO) Makefile
	@test -n "$(PRIM_ARGS_$*)" || { echo "$* is not a primitive instance in PRIMS" >&2; exit 1; }
	@mkdir -p build/prims
	$(GEO) prim $(PRIM_ARGS_$*) --name $* --out $@ --lef build/prims/$*.lef --root .

cells/%.stick:
	@echo "stick file $@ is missing" >&2; exit 1

# Extracted netlists, as the sign-off simulates them
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract $(SIGNOFF_CONFIG) $*

# Liberty, one corner a file; ngspice jobs take slots from make's jobserver
build/views/lib/bagel_%.lib: $(EXTRACTED) $(CHAR_SOURCES) $(VENV_STAMP) cells/bagel_fa14_1/chain_limits.tsv
	+$(BAGEL) lib --views lib --corner $*

$(VERILOG) &: $(TYPICAL_LIB) bagel/verilog.py bagel/libparse.py
	$(BAGEL) lib --views v

$(CDL): $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) bagel/views.py $(VENV_STAMP)
	$(BAGEL) lib --views cdl

corners: $(LIBS)

# Committed Liberty at the last slew index against a converged run
last-slew: $(EXTRACTED) $(VENV_STAMP)
	+$(VENV)/bin/python scripts/check_last_slew.py --jobs $(JOBS)

$(KITREF_LIB): $(CHAR_SOURCES) $(VENV_STAMP)
	+$(BAGEL) lib --views lib --corner typ --library kitref --cells $(KITREF_CELLS) --out build/kitref \
	  --build build/kitref/char

kitref: $(KITREF_LIB)

# Library block through OpenROAD-flow-scripts, with its work folder under build/block
BLOCK = bagel_block
BLOCK_WORK = build/block
BLOCK_RESULTS = $(BLOCK_WORK)/results/ihp-sg13g2/$(BLOCK)/base
BLOCK_SOURCES = blocks/rca8/rca8.v blocks/mul4x4/mul4x4.v $(wildcard blocks/$(BLOCK)/*)
KIT_TYP_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BLOCK_LIBERTY = views/lib/bagel_typ_1p20V_25C.lib $(KIT_TYP_LIB)

block: $(BLOCK_WORK)/6_final.odb

# The flow's make runs on its own, so it gets no jobserver or flags from this one
$(BLOCK_WORK)/6_final.odb: $(BLOCK_SOURCES) $(GDS) $(wildcard views/lef/*.lef views/lib/*.lib) $(VENV_STAMP)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the OpenROAD-flow-scripts flow folder" >&2; exit 1; }
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath blocks/$(BLOCK)/config.mk) \
	  WORK_HOME=$(abspath $(BLOCK_WORK)) NUM_CORES=$(JOBS) > $(BLOCK_WORK)/flow.log 2>&1 || \
	  { tail -40 $(BLOCK_WORK)/flow.log; echo "the flow failed, see $(BLOCK_WORK)/flow.log" >&2; exit 1; }
	$(VENV)/bin/python scripts/count_pass_stages.py $(BLOCK_RESULTS)/6_final.v --liberty $(BLOCK_LIBERTY)
	$(VENV)/bin/python scripts/check_drivers.py $(BLOCK_RESULTS)/6_final.v --drivers cells/bagel_fa14_1/allowed_drivers.tsv \
	  --liberty $(BLOCK_LIBERTY)
	grep -A2 "report_worst_slack" $(BLOCK_WORK)/reports/ihp-sg13g2/$(BLOCK)/base/6_finish.rpt
	klayout -zz -r scripts/layout_picture.py -rd gds=$(BLOCK_RESULTS)/6_final.gds -rd png=$(BLOCK_WORK)/$(BLOCK).png
	cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK_WORK)/
	cp $(BLOCK_RESULTS)/6_final.odb $@

# Copy the built views into views/ for a commit
views: $(LIBS) $(VERILOG) $(CDL) cells
	mkdir -p views/lef views/lib views/verilog views/cdl
	cp $(CELLS:%=build/views/lef/%.lef) views/lef/
	cp $(LIBS) views/lib/
	cp $(VERILOG) views/verilog/
	cp $(CDL) views/cdl/

# Regenerate the committed bench decks
benches: $(VENV_STAMP)
	$(VENV)/bin/python benches/adders.py davis bagel_fa14_1
	$(VENV)/bin/python benches/adders.py power bagel_fa14_1
	$(VENV)/bin/python benches/adders.py davis bagel_fa28_1
	$(VENV)/bin/python benches/adders.py power bagel_fa28_1
	$(VENV)/bin/python benches/adders.py swing bagel_xor2tf_1
	$(VENV)/bin/python benches/adders.py swing bagel_xnor2tf_1
	$(VENV)/bin/python benches/adders.py swing bagel_mux2pg_1

# Datasheets from the views and the last signoff run; the layout picture is built, never committed
datasheets: cells $(VENV_STAMP)
	@test -d build/signoff/bagel/spec || { echo "run make signoff first" >&2; exit 1; }
	mkdir -p build/datasheets doc/datasheets
	$(foreach cell,$(CELLS),klayout -zz -r scripts/layout_picture.py -rd gds=build/gds/$(cell).gds \
	  -rd png=build/datasheets/$(cell).png && \
	  $(VENV)/bin/python -m bagel.datasheet --cell $(cell) --out doc/datasheets/$(cell).md &&) true

test: venv core
	ctest --test-dir build/core --output-on-failure
	$(VENV)/bin/python -m pytest -q tests

# Commit and tree state of a sign-off run, which the datasheets name
provenance:
	@mkdir -p build/signoff
	@{ echo "commit $$(git rev-parse HEAD)"; \
	  if [ -z "$$(git status --porcelain --untracked-files=no)" ]; then echo "tree clean"; else echo "tree modified"; fi; \
	  echo "command signoff run $(SIGNOFF_CONFIG)"; } > build/signoff/bagel.provenance.new
	@mv build/signoff/bagel.provenance.new build/signoff/bagel.provenance

signoff: lib
	@$(MAKE) --no-print-directory corners
	@$(MAKE) --no-print-directory block
	@$(MAKE) --no-print-directory provenance
	signoff run $(SIGNOFF_CONFIG)

ci:
	@$(call stage,build,$(MAKE) --no-print-directory lib prims)
	@$(call stage,test,$(MAKE) --no-print-directory test)
	@$(call stage,characterise,$(MAKE) --no-print-directory corners kitref last-slew)
	@$(call stage,block,$(MAKE) --no-print-directory block)
	@$(MAKE) --no-print-directory provenance
	@status=0; \
	  ( $(call stage,signoff,signoff run $(SIGNOFF_CONFIG)) ) || status=$$?; \
	  ( $(call stage,kitref,signoff run signoff/kitref.toml) ) || status=$$?; \
	  ( $(call stage,prims,signoff run signoff/prims.toml) ) || status=$$?; \
	  echo "signoff/pending:"; if [ -f signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi; \
	  exit $$status

clean:
	rm -rf build
