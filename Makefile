# ----------------------------------------------------------------------------
# Makefile     views, tests and sign-off of ombre-pulse
# ----------------------------------------------------------------------------
PDK_ROOT  ?= /opt/pdk
KIT       ?= $(PDK_ROOT)/ihp-sg13g2
BUILD     := build

# The virtual environment of .ci/run, where pytest is installed, when there is one
PYTHON    ?= $(firstword $(wildcard $(BUILD)/venv/bin/python) python3)

# make -jN gives the CMake build N jobs. Otherwise every core counts, and
# OMP_NUM_THREADS is left out because GNU nproc honours it and CI sets it to 1.
JOBS      ?= $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),$(shell env -u OMP_NUM_THREADS nproc))

# ccache, where the machine has it, lets each fault's copy of the project reuse
# the objects of the first build. It hashes paths relative to the build folder,
# so that copies in other folders share its entries.
CCACHE    := $(shell command -v ccache 2> /dev/null)
export CCACHE_BASEDIR   := /
export CCACHE_NOHASHDIR := true

# Each folder cells/NAME that holds NAME.cpp is one leaf cell.
CELLS     := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.cpp))))
EXTRACTED := msdff_1 pgen_1 plsdff_1 slice_cap_4 slice_tap

CMAKE_DIR := $(BUILD)/cmake
PROGRAMS  := $(CELLS:%=$(CMAKE_DIR)/%) $(CMAKE_DIR)/ombre_site
GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF       := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/ombre_site.lef
NETLISTS  := $(EXTRACTED:%=$(BUILD)/extracted/%.spice)

.PHONY: all views extracted unit pytest tests signoff after-signoff check pending clean FORCE
.DELETE_ON_ERROR:

all: $(GDS) $(LEF)

# ============================================================================
# Programs
# ============================================================================

# CMake knows what each program is built from, so it runs every time and
# relinks only what changed; make then remakes the views of those programs alone.
# One build for all programs keeps two CMake runs off one tree under make -j.
# A copy of the project, as signoff makes for a fault, carries a cache that
# names the original folder; such a cache is dropped so the copy builds itself.
# The views need no unit tests, so a fault's copy builds only the generators.
$(PROGRAMS) &: FORCE
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && \
	    ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt; then \
	    rm -rf $(CMAKE_DIR); fi
	@[ -f $(CMAKE_DIR)/CMakeCache.txt ] || cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release \
	    $(if $(CCACHE),-DCMAKE_CXX_COMPILER_LAUNCHER=$(CCACHE)) > /dev/null
	MAKEFLAGS= cmake --build $(CMAKE_DIR) -j $(JOBS) --target $(notdir $(PROGRAMS))

# The unit tests build after the generators, so the two CMake runs never share the tree.
$(CMAKE_DIR)/geom_tests: $(PROGRAMS) FORCE
	MAKEFLAGS= cmake --build $(CMAKE_DIR) -j $(JOBS) --target geom_tests

# ============================================================================
# Layout and abstracts
# ============================================================================

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef &: $(CMAKE_DIR)/%
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(CMAKE_DIR)/$* --kit $(KIT) --gds $(BUILD)/gds/$*.gds --lef $(BUILD)/lef/$*.lef

$(BUILD)/lef/ombre_site.lef: $(CMAKE_DIR)/ombre_site
	@mkdir -p $(BUILD)/lef
	$(CMAKE_DIR)/ombre_site --kit $(KIT) --lef $@

# The extracted netlists that signoff simulates, which the own benches read too
extracted: $(NETLISTS)

.SECONDEXPANSION:
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/ombre.toml $*

# Committed views are copies of the built ones; signoff's rebuilt check compares them.
views: all
	@mkdir -p lef
	cp $(LEF) lef/

# ============================================================================
# Tests and sign-off
# ============================================================================

unit: $(CMAKE_DIR)/geom_tests
	cd $(CMAKE_DIR) && ctest --output-on-failure

pytest: all extracted
	$(PYTHON) -m pytest -q -m "not after_signoff" tests

tests: unit pytest

signoff: all
	signoff run signoff/ombre.toml

# The tests that read signoff's last run: its listed misses against their
# record, its setup and hold at tt run again, and the second ways of its benches
after-signoff: all extracted
	$(PYTHON) -m pytest -q -m after_signoff tests

pending:
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "Open items (signoff/pending):"
	@grep -v -e '^\s*#' -e '^\s*$$' signoff/pending || echo "(none)"

check: tests signoff
	$(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) after-signoff

# The virtual environment stays, since only .ci/run or the README's step makes it.
clean:
	rm -rf $(filter-out $(BUILD)/venv,$(wildcard $(BUILD)/*))
