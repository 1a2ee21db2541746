# =============================================================================
# Makefile : build, views, tests and sign-off of the ZURAD library
# =============================================================================
BUILD     ?= build
CMAKE_DIR := $(BUILD)/cmake
ZURAD     := $(CMAKE_DIR)/zurad
PYTHON    ?= python3
JOBS      ?= $(shell nproc)

.PHONY: all deps tools views cases test unit readback signoff update-views clean

# ---- entry points ---------------------------------------------------------------
all: deps views test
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
test: unit readback

unit: tools
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target unit_tests
	cd $(CMAKE_DIR) && ctest --output-on-failure

readback: views cases
	ZURAD_BUILD=$(BUILD) $(PYTHON) -m pytest -q tests/readback

# ---- sign-off -------------------------------------------------------------------------
signoff: views
	signoff run signoff/zurad.toml

clean:
	rm -rf $(BUILD)
