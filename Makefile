# =============================================================================
# Makefile : build, views, tests and sign-off of the ZURAD library
# =============================================================================
BUILD     ?= build
CMAKE_DIR := $(BUILD)/cmake
ZURAD     := $(CMAKE_DIR)/zurad
PYTHON    ?= python3
JOBS      ?= $(shell nproc)

.PHONY: all deps tools views cases test unit readback bench-tests block signoff update-views clean

# ---- entry points ---------------------------------------------------------------
all: deps views block test
	@echo "study table: pending (signoff/pending)"

deps:
	tools/install-deps

# ---- C++ toolchain ----------------------------------------------------------------
# A cache configured in another folder (a sign-off fault copy) is dropped first.
tools:
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && \
	    ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt; then \
	  rm -rf $(CMAKE_DIR); fi
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target zurad

# ---- views --------------------------------------------------------------------------
views: tools
	$(ZURAD) cells --out $(BUILD)

# test plans of tests/cases, which are not library cells
cases: tools
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target draw_cases
	$(CMAKE_DIR)/draw_cases tests/cases $(BUILD)/cases

update-views: views
	cp $(BUILD)/lef/*.lef lef/

# ---- tests --------------------------------------------------------------------------
test: unit readback bench-tests

unit: tools
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target unit_tests
	cd $(CMAKE_DIR) && ctest --output-on-failure

readback: views cases
	ZURAD_BUILD=$(BUILD) $(PYTHON) -m pytest -q tests/readback

# the benches of benches/ on ideal stand-in cells of tests/cases
bench-tests:
	$(PYTHON) -m pytest -q tests/benches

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

# ---- sign-off -------------------------------------------------------------------------
signoff: views
	signoff run signoff/zurad.toml

clean:
	rm -rf $(BUILD)
