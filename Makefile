# =============================================================================
# Makefile : build, views, tests and sign-off of the ZURAD library
# =============================================================================
BUILD         ?= build
CMAKE_DIR     := $(BUILD)/cmake
ZURAD         := $(CMAKE_DIR)/zurad
PYTHON        ?= python3
JOBS          ?= $(shell nproc)

CELLS         := zr_d2ra_andnand2_1 zr_maj3_1 zr_filter_short_1 zr_nand2_1 zr_maj3_2 zr_inv3_1 zr_filter_long_1 \
                 zr_d2ra_xorxnor2_1 zr_fill_dh_1
KIT_CELLS     := sg13g2_nand2_1 sg13g2_and2_1 sg13g2_inv_1
TREES         := kit d2ra tmr filter_short filter_long
STUDY_CORNERS := typ slow

# ---- FLOW_HOME ----------------------------------------------------------------------
# The routed goals are refused while the makefile is read, because OpenROAD
# would otherwise stop on a Tcl error only after the views and Liberty are built.
FLOW_GOALS    := all trees block
FLOW_PLATFORM := $(strip $(FLOW_HOME))/platforms/ihp-sg13g2

ifneq ($(filter $(FLOW_GOALS),$(or $(MAKECMDGOALS),all)),)
  ifeq ($(strip $(FLOW_HOME)),)
    $(error FLOW_HOME is not set; make $(or $(filter $(FLOW_GOALS),$(MAKECMDGOALS)),all) needs it to name the flow folder of OpenROAD-flow-scripts)
  endif
  ifeq ($(wildcard $(FLOW_PLATFORM)/make_tracks.tcl),)
    $(error FLOW_HOME=$(FLOW_HOME) holds no platforms/ihp-sg13g2/make_tracks.tcl)
  endif
endif

.PHONY: all deps tools views cases extract char truth check strike strike-smoke strike-bench char-bench study test unit \
        readback bench-tests char-tests study-tests strike-tests flow-tests orfs-tests tree-sim datasheet-tests \
        trees block datasheet signoff update-views update-study update-strike clean

# ---- entry points ---------------------------------------------------------------
# The study reads the strike summary, so the sweep runs first.
all: deps views char truth
	$(MAKE) strike
	$(MAKE) trees
	$(MAKE) study
	$(MAKE) block test
	@cat $(BUILD)/strike/strike.txt $(BUILD)/study/study.txt

deps:
	tools/install-deps

# ---- C++ toolchain ----------------------------------------------------------------
# A CMake cache configured in another folder (a sign-off fault copy) is dropped
# first, and the objects come back from ccache. Its cache is kept in the build
# folder rather than under HOME, because the sign-off copies the build folder
# with the project and CI runs with a scratch HOME.
COMPILER_CACHE ?= $(abspath $(BUILD))/ccache

tools:
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && \
	    ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt; then \
	  rm -rf $(CMAKE_DIR); fi
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release -DZURAD_CCACHE_DIR=$(COMPILER_CACHE) > /dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target zurad

# ---- views --------------------------------------------------------------------------
views: tools
	$(ZURAD) cells --out $(BUILD)

# test plans of tests/cases, which are not library cells
cases: tools
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target draw_cases
	$(CMAKE_DIR)/draw_cases tests/cases $(BUILD)/cases

# ---- extraction, characterisation, truth tables ---------------------------------
# signoff extract writes the very netlists that its own checks simulate.
extract: views
	signoff extract signoff/zurad.toml $(CELLS) $(KIT_CELLS)

char: tools extract
	$(ZURAD) char --out $(BUILD) --jobs $(JOBS)

truth: tools extract
	$(ZURAD) truth --out $(BUILD) --jobs $(JOBS)

# the study extracts every cell of its rows itself, and reads the routed trees
# that make trees leaves in build/trees
study: tools views
	$(ZURAD) study --out $(BUILD) --jobs $(JOBS)

# ---- strike sweep -------------------------------------------------------------------
# every row, state and corner; the study takes its figures from build/strike
strike: tools extract views
	$(ZURAD) strike --out $(BUILD) --jobs $(JOBS)

# the fixed smoke set of CI, kit and D2RA rows at a=1 c=1, typ, into build/strike/smoke
strike-smoke: tools extract views
	$(ZURAD) strike --smoke --out $(BUILD) --jobs $(JOBS)

# the full sweep timed on this machine, apart from build/strike
strike-bench: tools extract views
	mkdir -p $(BUILD)/bench
	$(ZURAD) strike --out $(BUILD)/bench --jobs $(JOBS) > $(BUILD)/bench/strike.log
	@tail -n 2 $(BUILD)/bench/strike.log
	@echo "strike-bench: $(JOBS) workers on $$(nproc) cores"

# one corner characterised with the fixed steps of the two-corner library and
# again with adaptive steps, in ngspice CPU seconds; a benchmark, not a test
BENCH_CORNER ?= slow

char-bench: tools extract
	rm -rf $(BUILD)/bench/char_fixed $(BUILD)/bench/char_adaptive
	mkdir -p $(BUILD)/bench/char_fixed $(BUILD)/bench/char_adaptive
	$(ZURAD) char --corner $(BENCH_CORNER) --stepping fixed --jobs $(JOBS) --out $(BUILD)/bench/char_fixed \
	  > $(BUILD)/bench/char_fixed/char.txt
	$(ZURAD) char --corner $(BENCH_CORNER) --jobs $(JOBS) --out $(BUILD)/bench/char_adaptive \
	  > $(BUILD)/bench/char_adaptive/char.txt
	$(PYTHON) tools/char_bench.py $(BUILD)/bench/char_fixed $(BUILD)/bench/char_adaptive

# the checker on every D2RA schematic, before any layout
check: tools
	$(ZURAD) check

update-views: views char
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/

update-study: study
	cp $(BUILD)/study/study.rst doc/study.rst

update-strike: strike
	cp $(BUILD)/strike/strike.rst doc/strike.rst

# the characterisation tables of doc/cells.rst, from the committed Liberty of
# every corner of the specification
datasheet:
	$(PYTHON) tools/datasheet.py

# ---- tests --------------------------------------------------------------------------
test: unit check readback bench-tests char-tests study-tests strike-tests flow-tests orfs-tests tree-sim \
      datasheet-tests

unit: tools
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target unit_tests
	cd $(CMAKE_DIR) && ctest --output-on-failure

readback: views cases
	ZURAD_BUILD=$(BUILD) $(PYTHON) -m pytest -q tests/readback

# the benches of benches/ on ideal stand-in cells of tests/cases
bench-tests:
	$(PYTHON) -m pytest -q tests/benches

# second sources and the energy booking, on the built Liberty and the kit
# reference; a fresh clone characterises first, and `make char` renews both
$(BUILD)/lib/zurad_typ_1p20V_25C.lib $(BUILD)/ref/lib/zurad_kitref_typ_1p20V_25C.lib &:
	$(MAKE) char

char-tests: $(BUILD)/lib/zurad_typ_1p20V_25C.lib $(BUILD)/ref/lib/zurad_kitref_typ_1p20V_25C.lib
	ZURAD_BUILD=$(BUILD) $(PYTHON) -m pytest -q tests/char
	$(PYTHON) -m pytest -q tests/char_tools

# the study's energy on a plain capacitor, its table against OpenSTA, LEF and
# kit data, the tree table against netlists and routed DEF, and the D2RA tree's
# delay against ngspice; a fresh clone routes the trees and runs the study first
$(BUILD)/study/study.csv:
	$(MAKE) trees study

study-tests: $(BUILD)/study/study.csv
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target study_tests
	ZURAD_BUILD=$(BUILD) $(CMAKE_DIR)/study_tests
	ZURAD_BUILD=$(BUILD) $(PYTHON) -m pytest -q tests/study

# the strike charge on a capacitor and failed runs; a fresh clone runs the
# smoke set first
$(BUILD)/strike/smoke/summary.csv:
	$(MAKE) strike-smoke

strike-tests: $(BUILD)/strike/smoke/summary.csv
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target strike_tests
	ZURAD_BUILD=$(BUILD) $(CMAKE_DIR)/strike_tests

# filters kept by flow/zurad_dont_touch.tcl through OpenROAD optimisation, and
# the library LEF read in name order
flow-tests:
	$(PYTHON) -m pytest -q tests/flow

# the shipped views through ORFS's own Makefile to detailed placement, with the
# drop-in of flow/orfs, on the typ Liberty and again with CORNERS=slow fast
orfs-tests:
	ZURAD_BUILD=$(BUILD) $(PYTHON) -m pytest -q tests/orfs

# the five trees of flow/trees on the kit's and the library's Verilog models in
# Icarus, and the runner's own tests; needs nothing from build/
tree-sim:
	$(PYTHON) tests/trees/run_trees.py
	$(PYTHON) -m pytest -q tests/trees

# the generator's own cases, then doc/cells.rst against the committed Liberty;
# needs nothing from build/
datasheet-tests:
	$(PYTHON) -m pytest -q tests/datasheet
	$(PYTHON) tools/datasheet.py --check

# ---- routed block -----------------------------------------------------------------
# Magic is given the kit's rc file, so an empty HOME still loads the technology.
block: views
	mkdir -p $(BUILD)/block/zr_block
	rm -f $(BUILD)/block/zr_block/final.*
	BUILD=$(BUILD) JOBS=$(JOBS) openroad -exit -no_init flow/zr_block.tcl \
	  > $(BUILD)/block/zr_block/openroad.log 2>&1 \
	  || { tail -n 20 $(BUILD)/block/zr_block/openroad.log; exit 1; }
	BUILD=$(BUILD) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  flow/zr_block_gds.tcl < /dev/null > $(BUILD)/block/zr_block/magic.log 2>&1
	@test -s $(BUILD)/block/zr_block/final.gds \
	  || { tail -n 20 $(BUILD)/block/zr_block/magic.log; exit 1; }

# ---- routed trees -------------------------------------------------------------------
# Each tree is placed, routed and extracted alone, then timed at both corners on
# the library's Liberty and the kit cells' reference Liberty from zurad char.
# The corner names the library exactly, since typ_1p50V shares the prefix typ.
LIBERTY_typ  := typ_1p20V_25C
LIBERTY_slow := slow_1p08V_125C
liberty = $(BUILD)/lib/zurad_$(LIBERTY_$(1)).lib $(BUILD)/ref/lib/zurad_kitref_$(LIBERTY_$(1)).lib

trees: views $(BUILD)/lib/zurad_typ_1p20V_25C.lib $(BUILD)/ref/lib/zurad_kitref_typ_1p20V_25C.lib
	@start=$$(date +%s); \
	for tree in $(TREES); do \
	  mkdir -p $(BUILD)/trees/$$tree; \
	  rm -f $(BUILD)/trees/$$tree/tree.txt $(BUILD)/trees/$$tree/sta_*.txt; \
	  TREE=$$tree BUILD=$(BUILD) JOBS=$(JOBS) openroad -exit -no_init flow/zr_tree.tcl \
	    > $(BUILD)/trees/$$tree/openroad.log 2>&1 \
	    || { tail -n 20 $(BUILD)/trees/$$tree/openroad.log; exit 1; }; \
	  test -s $(BUILD)/trees/$$tree/tree.txt \
	    || { echo "trees: $$tree wrote no tree.txt"; exit 1; }; \
	  $(foreach corner,$(STUDY_CORNERS),\
	  TREE=$$tree CORNER=$(corner) BUILD=$(BUILD) LIBERTY="$(call liberty,$(corner))" \
	    sta -exit flow/zr_tree_sta.tcl > $(BUILD)/trees/$$tree/sta_$(corner).log 2>&1 \
	    || { tail -n 20 $(BUILD)/trees/$$tree/sta_$(corner).log; exit 1; }; \
	  grep -q '^worst ' $(BUILD)/trees/$$tree/sta_$(corner).txt \
	    || { echo "trees: $$tree has no worst path at $(corner)"; exit 1; };) \
	  echo "trees: $$tree worst$(foreach corner,$(STUDY_CORNERS), $(corner) $$(sed -n 's/^worst *//p' $(BUILD)/trees/$$tree/sta_$(corner).txt | tr -s ' ') ns)"; \
	done; \
	echo "trees: $(words $(TREES)) trees in $$(( $$(date +%s) - start )) s, $(JOBS) threads on $$(nproc) cores"

# ---- sign-off -------------------------------------------------------------------------
signoff: views
	signoff run signoff/zurad.toml

clean:
	rm -rf $(BUILD)
