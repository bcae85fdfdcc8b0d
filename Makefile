# DECOR's main job: the library at every corner.
#   make            build decor, resolve the corners, characterise every cell of config/cells.toml's
#                   list `cells` at every corner (one worker a (cell, corner), one run folder each),
#                   merge per corner
#   make SET=ci     the same for CI's set, the list `ci` (what .ci/run characterises)
#   make test       build and run the GoogleTest suite
#   make cell CELL=... CORNER=...   one (cell, corner) and its corner's merged library
#   make arcs       the list's arcs of cells outside it, each (cell, corner) a partial cell
#   make samples    the fresh cells over the committed samples lib/<corner>/<cell>.lib
#   make release-signoff  signoff run signoff/decor-release.toml, its output in build/signoff-release.out
#   make release-record   reports/release-signoff.md from that run's report.json and verdict line
#   make stamps     every committed sample and the release record against the tree's stamp
# Workers run under make -j N, N = min(cores, memory / peak worker RSS); one ngspice thread each.

BUILD   ?= build
CMAKE_DIR ?= $(BUILD)/cmake
DECOR   := $(CMAKE_DIR)/decor
NPROC   := $(shell nproc)
# peak worker RSS from reports/benchmark.md is under 300 MB
MEM_KB  := $(shell awk '/MemAvailable/ {print $$2}' /proc/meminfo)
JOBS    ?= $(shell n=$(NPROC); m=$$(( $(MEM_KB) / 300000 )); [ $$m -lt $$n ] && n=$$m; [ $$n -lt 1 ] && n=1; echo $$n)
# SET names a list of config/cells.toml: cells (the library, the default) or ci (CI's set)
SET     ?= cells
CELLS   := $(shell sed -n 's/^$(SET) = \[\(.*\)\]/\1/p' config/cells.toml | tr -d '",')
ifeq ($(strip $(CELLS)),)
$(error config/cells.toml holds no list "$(SET)")
endif
# SET_arcs: groups of cells outside the list, CELL/CORNER/PIN/RELATED/TYPE[/WHEN], characterised
# alone (decor char --arc) into build/arcs/<corner>/<cell>.partial.lib
ARCS    := $(shell sed -n 's/^$(SET)_arcs = \[\(.*\)\]/\1/p' config/cells.toml | tr -d '",')
arc_cell   = $(word 1,$(subst /, ,$(1)))
arc_corner = $(word 2,$(subst /, ,$(1)))
# (cell, corner) pairs as CELL/CORNER in the list's order, and the arc options of one pair
uniq = $(if $(1),$(firstword $(1)) $(call uniq,$(filter-out $(firstword $(1)),$(1))))
ARC_PAIRS := $(call uniq,$(foreach a,$(ARCS),$(call arc_cell,$(a))/$(call arc_corner,$(a))))
arc_options = $(foreach a,$(filter $(1)/%,$(ARCS)),--arc='$(patsubst $(1)/%,%,$(a))')
RUN_ID  := $(shell date -u +%Y-%m-%dT%H:%M:%SZ)-$(shell git rev-parse --short=12 HEAD 2>/dev/null || echo no-git)-$(NPROC)cores
export DECOR_RUN_ID := $(RUN_ID)

.PHONY: all deps decor libs arcs arcs-done test cell clean corners structure verify verify-cell verify-arcs \
        accuracy samples stamps release-signoff release-record
all: deps decor
	$(DECOR) corners
	$(MAKE) --no-print-directory -j $(JOBS) libs

deps:
	@tools/install-deps.sh

# A CMake folder configured for another tree (a copy of the project) is configured afresh; ccache
# then serves every object that the copy did not change.
decor:
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt; then \
	  echo "$(CMAKE_DIR) was configured for another folder; configuring afresh"; rm -rf $(CMAKE_DIR); fi
	cmake -S . -B $(CMAKE_DIR) -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
	cmake --build $(CMAKE_DIR) -j $(NPROC) $(DECOR_TARGETS)

corners: decor
	$(DECOR) corners

# corners from build/corners.toml, which `decor corners` writes
CORNERS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(BUILD)/corners.toml 2>/dev/null)
# SET_corners: the corners at which the list's cells are characterised (every corner when the list
# has none); at the others each corner's library takes the committed samples of the list's cells
# (lib/<corner>/<cell>.lib, stamped), so that every corner's library holds every cell of the list
SET_CORNERS := $(shell sed -n 's/^$(SET)_corners = \[\(.*\)\]/\1/p' config/cells.toml | tr -d '",')
CHAR_CORNERS = $(if $(strip $(SET_CORNERS)),$(filter $(SET_CORNERS),$(CORNERS)),$(CORNERS))
SAMPLE_CORNERS = $(filter-out $(CHAR_CORNERS),$(CORNERS))

define cell_rule
$(BUILD)/cells/$(1)/$(2).done: config/cells/$(2).toml $(DECOR) $(BUILD)/corners.toml
	$(DECOR) char --cell $(2) --corner $(1)
	@touch $$@
endef
$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(corner),$(cell)))))

define sample_rule
$(BUILD)/cells/$(1)/$(2).done: lib/$(1)/$(2).lib
	@mkdir -p $(BUILD)/cells/$(1)
	cp $$< $(BUILD)/cells/$(1)/$(2).lib
	@touch $$@
endef
$(foreach corner,$(SAMPLE_CORNERS),$(foreach cell,$(CELLS),$(eval $(call sample_rule,$(corner),$(cell)))))

# a corner's library: every cell written there; a cell left out has a .missing file instead
$(BUILD)/lib/%.lib: $(foreach cell,$(CELLS),$(BUILD)/cells/%/$(cell).done)
	$(DECOR) lib --corner $* -o $@ $(filter-out %.partial.lib,$(wildcard $(BUILD)/cells/$*/*.lib))

# the partial cells first, then workers in the cell list's order, each cell at every corner, then
# each corner's library: the list puts the longest cells first, so that no long worker starts last
DONE = $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(BUILD)/cells/$(corner)/$(cell).done))
libs: arcs-done $(DONE) $(foreach corner,$(CORNERS),$(BUILD)/lib/$(corner).lib)
	@for c in $(CORNERS); do for m in $(BUILD)/cells/$$c/*.missing; do [ -f $$m ] && cat $$m; done; done; true

# A partial cell: the pair's arcs alone, through the cell's own run folder and cache.
define arcs_rule
$(BUILD)/arcs/$(call arc_corner,$(1))/$(call arc_cell,$(1)).done: config/cells/$(call arc_cell,$(1)).toml $(DECOR) $(BUILD)/corners.toml
	$(DECOR) char --cell $(call arc_cell,$(1)) --corner $(call arc_corner,$(1)) --out-root $(BUILD)/arcs $(call arc_options,$(1))
	@touch $$@
endef
$(foreach p,$(ARC_PAIRS),$(eval $(call arcs_rule,$(p))))
ARCS_DONE = $(foreach p,$(ARC_PAIRS),$(BUILD)/arcs/$(call arc_corner,$(p))/$(call arc_cell,$(p)).done)
arcs-done: $(ARCS_DONE)
	@for p in $(ARC_PAIRS); do m=$(BUILD)/arcs/$${p#*/}/$${p%%/*}.missing; [ -f $$m ] && cat $$m; done; true

# A planted fault's build starts so: decor compiled (t0 to t1), this build folder's ccache hits
# and misses, the corners resolved.
compile_then_corners = t0=$$(date +%s); \
	$(MAKE) --no-print-directory decor DECOR_TARGETS="--target decor" || exit 1; \
	t1=$$(date +%s); \
	if command -v ccache >/dev/null && [ -f $(CMAKE_DIR)/ccache-stats.log ]; then \
	  echo "ccache, this build folder:"; CCACHE_STATSLOG=$(CMAKE_DIR)/ccache-stats.log ccache --show-log-stats -v; fi; \
	$(DECOR) corners >/dev/null || exit 1

# The list's partial cells made again through the cache, as a planted fault's build remakes them;
# prints the seconds of the compile and of the cells, and this build folder's ccache hits and misses.
arcs:
	@$(compile_then_corners); \
	rm -f $(ARCS_DONE); \
	$(MAKE) --no-print-directory -j $(JOBS) arcs-done || exit 1; \
	t2=$$(date +%s); \
	echo "make arcs: compile $$((t1 - t0)) s, characterisation $$((t2 - t1)) s"

# One (cell, corner) and its corner's library: what a planted fault's build remakes. Prints the
# seconds of the compile and of the cell, and this build folder's ccache hits and misses.
cell:
	@$(compile_then_corners); \
	$(MAKE) --no-print-directory $(BUILD)/lib/$(CORNER).lib CELLS=$(CELL) || exit 1; \
	t2=$$(date +%s); \
	echo "make cell: compile $$((t1 - t0)) s, characterisation and merge $$((t2 - t1)) s"

# Every written corner's timing groups against the kit's cells; fails on a group that is missing
# and not listed in signoff/pending.
structure:
	$(DECOR) structure $(foreach corner,$(CORNERS),$(BUILD)/lib/$(corner).lib) $(foreach cell,$(CELLS),--cell=$(cell))

# Every written library against ngspice runs at its held-out points, one process a (cell,
# corner); fails on a missed gate or an arc left out that signoff/pending does not list. A point
# whose key (deck, complete state, request, options, versions, source hash) decor char already
# stored is read from char's result file, opened read only; every other point is simulated. Only
# the corners at which the list is characterised: a committed sample had its `make verify` with
# the make that wrote it.
VERIFY_RUNS = $(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(CELLS),$(BUILD)/verify/$(corner)/$(cell).json)) \
              $(foreach p,$(ARC_PAIRS),$(BUILD)/verify-arcs/$(call arc_corner,$(p))/$(call arc_cell,$(p)).json)
verify:
	@rm -rf $(BUILD)/verify
	$(MAKE) --no-print-directory -j $(JOBS) $(VERIFY_RUNS)

define verify_rule
$(BUILD)/verify/$(1)/$(2).json: $(BUILD)/lib/$(1).lib
	$(DECOR) verify $$< --cell $(2) --out $(BUILD)/verify/$(1) --corners $(BUILD)/corners.toml --cells-root $(BUILD)/cells --run-root $(BUILD)/verify-run --char-run-root $(BUILD)/run
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call verify_rule,$(corner),$(cell)))))

# a partial cell's arcs; the pending rows of its other arcs are not compared
define verify_arcs_rule
$(BUILD)/verify-arcs/$(call arc_corner,$(1))/$(call arc_cell,$(1)).json: $(BUILD)/arcs/$(call arc_corner,$(1))/$(call arc_cell,$(1)).done
	$(DECOR) verify $(BUILD)/arcs/$(call arc_corner,$(1))/$(call arc_cell,$(1)).partial.lib --cell $(call arc_cell,$(1)) $(call arc_options,$(1)) --out $(BUILD)/verify-arcs/$(call arc_corner,$(1)) --corners $(BUILD)/corners.toml --cells-root $(BUILD)/arcs --run-root $(BUILD)/verify-run --char-run-root $(BUILD)/run
endef
$(foreach p,$(ARC_PAIRS),$(eval $(call verify_arcs_rule,$(p))))

# The list's partial cells remade and verified: what the planted SCE fault's build and command run.
verify-arcs:
	@rm -rf $(BUILD)/verify-arcs
	$(MAKE) --no-print-directory -j $(JOBS) $(foreach p,$(ARC_PAIRS),$(BUILD)/verify-arcs/$(call arc_corner,$(p))/$(call arc_cell,$(p)).json)

# One (cell, corner) of the written library: what the planted SCE fault's entry runs.
verify-cell:
	$(DECOR) verify $(BUILD)/lib/$(CORNER).lib --cell $(CELL) --out $(BUILD)/verify-cell/$(CORNER) --corners $(BUILD)/corners.toml --cells-root $(BUILD)/cells --run-root $(BUILD)/verify-run --char-run-root $(BUILD)/run

# reports/accuracy.md and reports/accuracy.png from char's refinement rounds and held-out points and
# verify's runs, with each corner's written library against the kit's groups; a corner's library
# that is not there fails
accuracy:
	$(DECOR) accuracy $(wildcard $(BUILD)/cells/*/*.refine.json) $(wildcard $(BUILD)/verify/*/*.json) \
	  $(foreach corner,$(CORNERS),--lib $(BUILD)/lib/$(corner).lib) --corners $(BUILD)/corners.toml

# Committed samples, the release sign-off's record and their stamps. `make samples` copies nothing
# unless every sample has its fresh cell.
SAMPLES := $(sort $(wildcard lib/*/*.lib))
RELEASE_REPORT ?= $(BUILD)/signoff/decor-release/report.json
RELEASE_PRINTED ?= $(BUILD)/signoff-release.out
RELEASE_RECORD := reports/release-signoff.md
samples:
	@[ -n "$(SAMPLES)" ] || { echo "make samples: no committed sample in lib/"; exit 1; }
	@missing=0; for s in $(SAMPLES); do f=$(BUILD)/cells/$${s#lib/}; \
	  [ -f $$f ] || { echo "make samples: no fresh $$f for $$s (make writes it)"; missing=1; }; done; \
	  [ $$missing -eq 0 ]
	@for s in $(SAMPLES); do cp $(BUILD)/cells/$${s#lib/} $$s; done
	@echo "make samples: $(words $(SAMPLES)) samples copied from $(BUILD)/cells"

# the whole library's sign-off, its output kept for the record's verdict line
release-signoff: SHELL := /bin/bash
release-signoff: .SHELLFLAGS := -o pipefail -c
release-signoff:
	signoff run signoff/decor-release.toml | tee $(RELEASE_PRINTED)

release-record: decor
	$(DECOR) record $(RELEASE_REPORT) --printed $(RELEASE_PRINTED) -o $(RELEASE_RECORD)

stamps: decor
	$(DECOR) stamps --record $(RELEASE_RECORD) $(SAMPLES)

test: deps decor
	cd $(CMAKE_DIR) && ctest --output-on-failure -j $(NPROC)

clean:
	rm -rf $(BUILD)
