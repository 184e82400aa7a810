# ----------------------------------------------------------------------------
# Makefile     views, tests and sign-off of ombre-pulse
# ----------------------------------------------------------------------------
PDK_ROOT  ?= /opt/pdk
KIT       ?= $(PDK_ROOT)/ihp-sg13g2
PYTHON    ?= python3
JOBS      ?= $(shell nproc)

CELLS     := plsdff_1 slice_tap slice_fill_1 slice_fill_2
BUILD     := build
CMAKE_DIR := $(BUILD)/cmake
GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF       := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/ombre_site.lef
SOURCES   := $(wildcard geom/include/ombre/*.hpp geom/src/*.cpp cells/*/*.cpp tests/unit/*.cpp) CMakeLists.txt

.PHONY: all views generators unit pytest tests signoff check pending clean
.DELETE_ON_ERROR:

all: $(GDS) $(LEF)

# ============================================================================
# Generators
# ============================================================================

# A copy of the project, as signoff makes for a fault, carries a cache that
# names the original folder; such a cache is dropped so the copy builds itself.
generators: $(CMAKE_DIR)/.built

$(CMAKE_DIR)/.built: $(SOURCES)
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && \
	    ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt; then \
	    rm -rf $(CMAKE_DIR); fi
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	MAKEFLAGS= cmake --build $(CMAKE_DIR) -j $(JOBS)
	@touch $@

# ============================================================================
# Layout and abstracts
# ============================================================================

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef &: $(CMAKE_DIR)/.built
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(CMAKE_DIR)/$* --kit $(KIT) --gds $(BUILD)/gds/$*.gds --lef $(BUILD)/lef/$*.lef

# slice_fill_1 writes the site LEF as well.
$(BUILD)/gds/slice_fill_1.gds $(BUILD)/lef/slice_fill_1.lef $(BUILD)/lef/ombre_site.lef &: $(CMAKE_DIR)/.built
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(CMAKE_DIR)/slice_fill_1 --kit $(KIT) --gds $(BUILD)/gds/slice_fill_1.gds \
	    --lef $(BUILD)/lef/slice_fill_1.lef --site-lef $(BUILD)/lef/ombre_site.lef

# The extracted netlist that signoff simulates, which the budget bench reads too.
$(BUILD)/extracted/plsdff_1.spice: $(BUILD)/gds/plsdff_1.gds cells/plsdff_1/plsdff_1.cdl
	signoff extract signoff/ombre.toml plsdff_1

# Committed views are copies of the built ones; signoff's rebuilt check compares them.
views: all
	@mkdir -p lef
	cp $(LEF) lef/

# ============================================================================
# Tests and sign-off
# ============================================================================

unit: $(CMAKE_DIR)/.built
	cd $(CMAKE_DIR) && ctest --output-on-failure

pytest: all $(BUILD)/extracted/plsdff_1.spice
	$(PYTHON) -m pytest -q tests

tests: unit pytest

signoff: all
	signoff run signoff/ombre.toml

pending:
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "Open items (signoff/pending):"
	@grep -v -e '^\s*#' -e '^\s*$$' signoff/pending || echo "(none)"

check: tests signoff

clean:
	rm -rf $(BUILD)
