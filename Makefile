# probefabric's build graph.  `make` builds and signs off the library; `make test` runs the
# tests (what .ci/run calls).  Both create the venv (.venv, pinned requirements.txt) when it
# is missing.
#
# Each rule below names the artifact it writes under build/ and every file it is made from.
# Its recipe is one build step, `python -m probefabric <step> ...`, which runs its tool in a
# run folder of its own (build/run/...) and writes the artifact atomically (a temporary name,
# then a rename), so an interrupted rule leaves no half-written file.  The checks read the
# artifacts and judge them.  A second `make` right after the first builds nothing.
# docs/build.md draws the graph.

PY      := .venv/bin/python
STAMP   := .venv/.installed-$(shell cksum requirements.txt | cut -d' ' -f1)
RUN     := $(PY) -m probefabric
# the cores this process may use (taskset is honoured).  nproc also obeys OMP_NUM_THREADS,
# which this Makefile exports as 1 to its recipes and sub-makes: it is unset for the count.
NPROC   := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
CELL    ?= inv_1
# One thread per ngspice run: every deck also says `set num_threads=1` (probefabric/spice.py),
# because this ngspice build runs its models on two threads without it.
export OMP_NUM_THREADS := 1
# `make` uses every core it may: independent rules side by side.  (No --output-sync: it
# would hold `make test`'s whole report back until its last stage ends.)
MAKEFLAGS += -j$(NPROC)

.SUFFIXES:
.DELETE_ON_ERROR:
.PHONY: all venv test lib cell gds drc lvs block cost clean \
        stage-central stage-liberty stage-other

all: build/signoff.txt

$(STAMP): requirements.txt
	test -x $(PY) || python3.11 -m venv .venv
	$(PY) -m pip install -q -r requirements.txt
	rm -f .venv/.installed-* && touch $@

venv: $(STAMP)

# --- the cell lists: CELLS, CENTRAL_CELLS, OTHER_CELLS, LOGIC_CELLS, FF_CELLS, DRIVER -------
# from the cells' folders and their cell.toml (probefabric.cells), one source for both
build/cells.mk: $(wildcard cells/*/*.stick cells/*/cell.toml) probefabric/__main__.py probefabric/cells.py \
        probefabric/sim.py probefabric/liberty.py probefabric/vddmin.py probefabric/glitch.py | $(STAMP)
	@mkdir -p build
	$(RUN) makevars > $@.tmp && mv $@.tmp $@
include build/cells.mk

# --- the drivers each step runs (a change to one rebuilds what that step made) -------------
BASE_PY   := probefabric/__init__.py probefabric/__main__.py probefabric/artifacts.py \
             probefabric/build.py probefabric/steps.py probefabric/kit.py
LAYOUT_PY := $(BASE_PY) probefabric/cells.py probefabric/stick.py probefabric/geometry.py probefabric/template.py
MAGIC_PY  := $(BASE_PY) probefabric/magic.py
SIM_PY    := $(BASE_PY) probefabric/sim.py probefabric/spice.py probefabric/verilog.py
SCHEMATICS := $(wildcard cells/*/schematic.py) $(BASE_PY) probefabric/schematic.py

# --- per cell: build/cells/<cell>/ ----------------------------------------------------------
# $(1) is the cell.
define cell_rules
# the layout: one geometry from the stick file, written as GDS and as Magic .mag
build/cells/$(1)/$(1).gds build/cells/$(1)/$(1).mag &: cells/$(1)/$(1).stick $(LAYOUT_PY) | $(STAMP)
	$(RUN) views $(1)
# Magic's extraction for LVS, and with R and C for every simulation
build/cells/$(1)/$(1)_lvs.spice: build/cells/$(1)/$(1).mag $(MAGIC_PY)
	$(RUN) extract $(1)
build/cells/$(1)/$(1)_pex.spice: build/cells/$(1)/$(1).mag $(MAGIC_PY)
	$(RUN) pex $(1)
# hdl21's netlist (a schematic may build on another cell's module: all of them are read)
build/cells/$(1)/$(1)_schematic.spice: $(SCHEMATICS) | $(STAMP)
	$(RUN) schematic $(1)
# verdicts
build/cells/$(1)/lvs.json: build/cells/$(1)/$(1)_lvs.spice build/cells/$(1)/$(1)_schematic.spice probefabric/lvs.py
	$(RUN) lvs $(1)
build/cells/$(1)/$(1).lef build/cells/$(1)/lef.json &: cells/$(1)/$(1).stick cells/$(1)/$(1).lef \
        lef/probefabric_tech.lef $(LAYOUT_PY) probefabric/lef.py
	$(RUN) lef $(1)
build/cells/$(1)/xor.json: build/cells/$(1)/$(1).gds build/cells/$(1)/$(1).mag $(MAGIC_PY) probefabric/xor.py
	$(RUN) xor $(1)
endef

# The function check at a corner: the extracted cell and the extracted driver (DRIVER, whose
# edges drive every input) against the cell's Verilog model; a cell without logic gets its
# DC supply-current test at tt instead.  $(1) cell, $(2) corner.
define function_rule
build/cells/$(1)/function_$(2).json: build/cells/$(1)/$(1)_pex.spice build/cells/$(DRIVER)/$(DRIVER)_pex.spice \
        cells/$(1)/$(1).stick cells/$(1)/$(1).v $(wildcard cells/$(1)/cell.toml) $(SIM_PY)
	$(RUN) function $(1) $(2)
endef

# The stated figures' steps (`make` and `make lib`; in CI independent benches re-measure the
# figures): the VDD sweep of a cell with logic, every load in one session, and a flip-flop's
# glitch test.  Both read the extracted cell and the driver.  $(1) cell, $(2) corner.
define figure_rules
build/cells/$(1)/vddmin_$(2).json: build/cells/$(1)/$(1)_pex.spice build/cells/$(DRIVER)/$(DRIVER)_pex.spice \
        cells/$(1)/$(1).stick cells/$(1)/$(1).v $(wildcard cells/$(1)/cell.toml) $(SIM_PY) probefabric/vddmin.py
	$(RUN) vddmin sweep $(1) $(2)
endef
define glitch_rule
build/cells/$(1)/glitch_$(2).json: build/cells/$(1)/$(1)_pex.spice build/cells/$(DRIVER)/$(DRIVER)_pex.spice \
        cells/$(1)/$(1).stick cells/$(1)/$(1).v $(wildcard cells/$(1)/cell.toml) $(SIM_PY) probefabric/glitch.py
	$(RUN) glitch $(1) $(2)
endef

$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))
$(foreach c,$(LOGIC_CELLS),$(foreach k,$(VDDMIN_CORNERS),$(eval $(call figure_rules,$(c),$(k)))))
$(foreach c,$(GLITCH_CELLS),$(foreach k,$(GLITCH_CORNERS),$(eval $(call glitch_rule,$(c),$(k)))))
FIGURES := $(foreach c,$(LOGIC_CELLS),$(foreach k,$(VDDMIN_CORNERS),build/cells/$(c)/vddmin_$(k).json)) \
           $(foreach c,$(GLITCH_CELLS),$(foreach k,$(GLITCH_CORNERS),build/cells/$(c)/glitch_$(k).json))
$(foreach c,$(LOGIC_CELLS),$(foreach k,tt ss,$(eval $(call function_rule,$(c),$(k)))))
$(foreach c,$(filter-out $(LOGIC_CELLS),$(CELLS)),$(eval $(call function_rule,$(c),tt)))

# every verdict of a cell, in sign-off order (probefabric.build.verdicts)
verdicts = build/cells/$(1)/xor.json build/cells/$(1)/lvs.json build/cells/$(1)/lef.json \
           $(if $(filter $(1),$(LOGIC_CELLS)),build/cells/$(1)/function_tt.json build/cells/$(1)/function_ss.json,\
           build/cells/$(1)/function_tt.json)
GDS_ALL  := $(foreach c,$(CELLS),build/cells/$(c)/$(c).gds)
MAG_ALL  := $(foreach c,$(CELLS),build/cells/$(c)/$(c).mag)
PEX_ALL  := $(foreach c,$(CELLS),build/cells/$(c)/$(c)_pex.spice)
SCHEM_ALL := $(foreach c,$(CELLS),build/cells/$(c)/$(c)_schematic.spice)

# --- the library's DRC: one layout of every cell between taps and of every pair abutting,
# each deck run once on it (probefabric/drc.py) -------------------------------------------
DRC_PY    := $(BASE_PY) probefabric/drc.py probefabric/arrays.py probefabric/magic.py probefabric/klayout_drc.py
DRC_DECKS := magic klayout_mr klayout_feol
build/drc/library.gds build/drc/mag/library.mag build/drc/placements.json &: $(GDS_ALL) $(MAG_ALL) $(DRC_PY)
	$(RUN) drc layout
define drc_rule
build/drc/$(1).json: build/drc/library.gds build/drc/mag/library.mag build/drc/placements.json $(DRC_PY)
	$(RUN) drc deck $(1)
endef
$(foreach d,$(DRC_DECKS),$(eval $(call drc_rule,$(d))))
DRC_REPORTS := $(foreach d,$(DRC_DECKS),build/drc/$(d).json)

# --- the Liberty: per corner, one piece per cell and the flip-flops' two constraint sessions
# (setup, hold: every flip-flop in one deck each, as the committed figures were made),
# assembled into build/lib/probefabric__<corner>.lib, which CI compares with lib/ ----------
LIBERTY_PY := $(BASE_PY) probefabric/liberty.py probefabric/sim.py probefabric/spice.py probefabric/template.py
# $(1) corner, $(2) cell
define liberty_piece_rule
build/lib/$(1)/$(2).json: build/cells/$(2)/$(2)_pex.spice cells/$(2)/$(2).stick $(wildcard cells/$(2)/cell.toml) $(LIBERTY_PY)
	$(RUN) liberty piece $(1) $(2)
endef
# $(1) corner, $(2) setup or hold
define liberty_constraints_rule
build/lib/$(1)/ff_$(2).json: $(foreach f,$(FF_CELLS),build/cells/$(f)/$(f)_pex.spice cells/$(f)/$(f).stick) \
        $(wildcard cells/*/cell.toml) $(LIBERTY_PY)
	$(RUN) liberty constraints $(1) $(2)
endef
define liberty_corner_rule
build/lib/probefabric__$(1).lib: $(foreach c,$(CELLS),build/lib/$(1)/$(c).json) \
        $(if $(FF_CELLS),build/lib/$(1)/ff_setup.json build/lib/$(1)/ff_hold.json) \
        $(wildcard cells/*/*.stick cells/*/cell.toml cells/*/schematic.py) $(LIBERTY_PY)
	$(RUN) liberty assemble $(1)
endef
$(foreach k,$(LIB_CORNERS),$(foreach c,$(CELLS),$(eval $(call liberty_piece_rule,$(k),$(c)))))
$(foreach k,$(LIB_CORNERS),$(foreach s,setup hold,$(eval $(call liberty_constraints_rule,$(k),$(s)))))
$(foreach k,$(LIB_CORNERS),$(eval $(call liberty_corner_rule,$(k))))
LIBERTY := $(foreach k,$(LIB_CORNERS),build/lib/probefabric__$(k).lib)

# --- the routed block: the cells' GDS, the committed LEF and Liberty, flow/ -----------------
build/block/report.json: $(GDS_ALL) $(SCHEM_ALL) $(wildcard cells/*/*.lef) lef/probefabric_tech.lef \
        $(wildcard lib/*.lib) $(wildcard flow/block/* flow/platform/*) $(BASE_PY) probefabric/flow.py \
        probefabric/block_spec.py probefabric/klayout_drc.py probefabric/lvs.py probefabric/magic.py
	$(RUN) block

# --- the sign-off: every verdict, printed; a FAIL or a missing one fails it -----------------
SIGNOFF := $(foreach c,$(CELLS),$(call verdicts,$(c))) $(FIGURES) $(DRC_REPORTS) $(LIBERTY) build/block/report.json
build/signoff.txt: $(SIGNOFF)
	$(RUN) signoff > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@ && cat $@

# --- CI's stages, in the specification's order ----------------------------------------------
# 1. the central cells with the routed block; 2. the Liberty (the sequential cells' arcs) and
# what reads it; 3. the other cells.  `make test` runs each stage's tests only after the stage
# before passed, and stops at the first stage that fails.  The next stage's artifacts are made
# while a stage's tests run (never two builds at once: each starts when the one before ended),
# so the cores the tests leave idle are used.
stage-central: $(foreach c,$(CENTRAL_CELLS),$(call verdicts,$(c))) $(DRC_REPORTS) build/block/report.json
# longest first (make -j starts prerequisites in the order listed): the constraint sessions,
# then the flip-flops' pieces, so that no long step starts last and runs alone
LIB_CONSTRAINTS := $(if $(FF_CELLS),$(foreach k,$(LIB_CORNERS),build/lib/$(k)/ff_setup.json build/lib/$(k)/ff_hold.json))
LIB_PIECES := $(foreach k,$(LIB_CORNERS),$(foreach c,$(FF_CELLS) $(filter-out $(FF_CELLS),$(CELLS)),build/lib/$(k)/$(c).json))
stage-liberty: $(LIB_CONSTRAINTS) $(LIB_PIECES) $(LIBERTY)
stage-other: $(foreach c,$(OTHER_CELLS),$(call verdicts,$(c)))

PYTEST := $(PY) -m pytest -q -ra -p no:cacheprovider --durations=10
STAGES := central liberty other

# A stage's build runs in a session of its own (setsid), so that a failed stage can stop the
# next one's build, make and its tools together.
# The builds share make's job slots (MAKEFLAGS: -j$(NPROC)) with each other.
STAGE_BUILD = setsid -w sh -c '$(MAKE) --no-print-directory -k stage-'"$$1"' > build/stage-'"$$1"'.log 2>&1; \
              echo $$? > build/stage-'"$$1"'.rc'

test: $(STAMP) build/cells.mk
	@mkdir -p build/cost && rm -f build/cost/*.tsv build/stage-*.log build/stage-*.rc
	@set -- $(STAGES); $(STAGE_BUILD); \
	while [ $$# -gt 0 ]; do \
	  s=$$1; shift; bg=""; \
	  if [ $$# -gt 0 ]; then $(STAGE_BUILD) & bg=$$!; fi; \
	  echo "== stage $$s: artifacts (make -k stage-$$s, $(NPROC) jobs)"; cat build/stage-$$s.log; \
	  mk=$$(cat build/stage-$$s.rc); \
	  echo "== stage $$s: tests"; \
	  rm -rf build/pytest-$$s; $(PYTEST) --basetemp=build/pytest-$$s --stage=$$s tests; py=$$?; \
	  if [ $$mk -ne 0 ] || [ $$py -ne 0 ]; then \
	    [ -z "$$bg" ] || { kill -TERM -$$bg 2>/dev/null; wait $$bg 2>/dev/null; }; \
	    echo "stage $$s failed (artifacts: exit $$mk, tests: exit $$py): later stages not run"; \
	    $(RUN) cost; exit 1; fi; \
	  [ -z "$$bg" ] || wait $$bg; \
	done; $(RUN) cost

# --- the committed views and stated figures -------------------------------------------------
lib: $(PEX_ALL) $(SCHEM_ALL) $(LIBERTY) $(FIGURES) | $(STAMP)
	$(RUN) lib

# --- one cell, one kind of artifact ---------------------------------------------------------
cell: $(call verdicts,$(CELL)) $(filter build/cells/$(CELL)/%,$(FIGURES)) $(DRC_REPORTS)
	$(RUN) signoff $(CELL)
drc: $(DRC_REPORTS)
gds: $(GDS_ALL) $(MAG_ALL)
lvs: $(foreach c,$(CELLS),build/cells/$(c)/lvs.json)
block: build/block/report.json
	$(RUN) signoff block
cost:
	$(RUN) cost

clean:
	rm -rf build
