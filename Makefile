# ----------------------------------------------------------------------
# Makefile: build, characterisation and test targets
# ----------------------------------------------------------------------
# make run    builds, extracts the netlists, characterises both kits unless build/char holds a
#             finished run, writes the libraries, runs the RC checks of every tree case, then
#             times the default case in both kits and prints its skew report
# make test   runs the unit tests, then signoff run on both configurations; it characterises
#             first only when build/char holds no finished run
#
# JOBS sets the ngspice workers (0: nproc). Nothing here uses -march=native.

SHELL     := /bin/bash
JOBS      ?= 0
BUILD     := build/cmake
TOOL      := $(BUILD)/olclocktree
KITS      := hdll hd
CORNER    := ss_n40C_1v44
LIBS      := $(foreach kit,$(KITS),build/lib/olclocktree_$(kit)__$(CORNER).lib)
EXTRACTED := build/extracted/.done
CHARACTERISED := build/char/.done
FLOP_RECORD := lib/sky130_fd_sc_hd__dfxtp_1__$(CORNER).flop.tsv
TREES     := h16 long_branch mixed_leaves vias inverted_root
CASE      ?= tests/cases/tree_h16

.PHONY: run test configure build tool char char-full lib lib-sample unit signoff corner cases check-cases time-case pi-tests \
        pi-check stage-tests tree-tests clean

run: tool $(EXTRACTED)
	$(MAKE) --no-print-directory $(CHARACTERISED)
	$(MAKE) --no-print-directory lib corner
	@echo "libraries written:"
	@for lib in $(LIBS); do echo "  $$lib"; done
	$(MAKE) --no-print-directory check-cases
	$(MAKE) --no-print-directory time-case

test: unit signoff

# Compiler cache in build/ccache, which signoff's fault copies carry along.
# Paths under the root are hashed relative to it, and the working folder is
# kept out of the hash even with debug information, so a copy hits the cache
# for every file that its patch leaves alone. The launcher names both folders
# itself, so that a bare cmake --build uses the same cache. ccache hashes
# LANG and LC_* into every key, and signoff's fault copies build under a
# locale of their own, so the launcher fixes all four to C.
LAUNCHER := env;LANG=C;LC_ALL=C;LC_CTYPE=C;LC_MESSAGES=C;CCACHE_DIR=$(CURDIR)/build/ccache;CCACHE_BASEDIR=$(CURDIR);CCACHE_NOHASHDIR=1;CCACHE_MAXSIZE=2G;ccache

# A build folder copied from another checkout (signoff's fault copies)
# holds a cache that names the other source tree, so it is configured afresh.
# So is one built before the compiler cache, whose objects the cache lacks.
configure:
	@command -v ccache >/dev/null || { echo "configure: ccache is not on PATH; install the Debian package ccache" >&2; exit 1; }
	@if [ -f $(BUILD)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(BUILD)/CMakeCache.txt; then \
	  echo "$(BUILD) was configured for another source tree; configuring afresh"; rm -rf $(BUILD); fi
	@if [ -f $(BUILD)/CMakeCache.txt ] && ! grep -q "^CMAKE_CXX_COMPILER_LAUNCHER" $(BUILD)/CMakeCache.txt; then \
	  echo "$(BUILD) was built without the compiler cache; configuring afresh"; rm -rf $(BUILD); fi
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER='$(LAUNCHER)'

build: configure
	cmake --build $(BUILD) -j $$(nproc)

# the command alone, for steps that only run it (the faults rebuild with this)
tool: configure
	cmake --build $(BUILD) -j $$(nproc) --target olclocktree

$(EXTRACTED): decks/cells.toml
	signoff extract signoff/hdll.toml $$(sed -n 's/.*name = "\(sky130_fd_sc_hdll__[a-z0-9_]*\)".*/\1/p' decks/cells.toml)
	signoff extract signoff/hd.toml $$(sed -n 's/.*name = "\(sky130_fd_sc_hd__[a-z0-9_]*\)".*/\1/p' decks/cells.toml)
	touch $@

# dfxtp_1's refined constraint tables come from the committed record, after
# its first grid is searched afresh and found within the search's stop of
# it; char-full refines them and writes that record.
$(CHARACTERISED): | tool $(EXTRACTED)
	rm -rf build/char build/runs
	$(TOOL) characterise -j $(JOBS) --constraints $(FLOP_RECORD)
	touch $@

char: tool $(EXTRACTED)
	rm -f $(CHARACTERISED)
	$(MAKE) --no-print-directory $(CHARACTERISED)

char-full: tool $(EXTRACTED)
	rm -rf build/char build/runs $(CHARACTERISED)
	$(TOOL) characterise -j $(JOBS)
	cp build/char/hd/sky130_fd_sc_hd__dfxtp_1.flop.tsv $(FLOP_RECORD)
	touch $(CHARACTERISED)

lib: tool $(CHARACTERISED)
	@for kit in $(KITS); do $(TOOL) liberty --kit $$kit || exit 1; done

corner: tool
	$(TOOL) corner

# generated tree cases in tests/cases, committed with their generator
cases: tool
	@for tree in $(TREES); do $(TOOL) gen-tree $$tree || exit 1; done

check-cases: tool
	@for tree in $(TREES); do echo "== olclocktree check tests/cases/tree_$$tree"; \
	  $(TOOL) check tests/cases/tree_$$tree || exit 1; done

# skew report of one case, both kits
time-case: lib
	$(TOOL) time $(CASE)
	@cat build/time/$(notdir $(CASE))/skew.rpt

# pi hand calculation and playback alone (the pi_swap fault reruns these)
PI_TESTS := test_pi test_accuracy_pi_playback

pi-tests: configure
	cmake --build $(BUILD) -j $$(nproc) --target $(PI_TESTS)

pi-check: pi-tests $(EXTRACTED) lib
	@status=0; for test in $(PI_TESTS); do $(BUILD)/tests/unit/$$test || status=1; done; exit $$status

# stage accuracy of one kit alone (the wire_delay_half fault reruns it).
# The stage benches are read back from build/reference, which the fault
# copies carry along, so only a changed deck is simulated again.
stage-tests: configure
	cmake --build $(BUILD) -j $$(nproc) --target test_accuracy_stage

stage-check-%: stage-tests $(EXTRACTED) lib
	$(BUILD)/tests/unit/test_accuracy_stage --gtest_filter='accuracy_stage.every_stage_$*'

# skew of one kit against the whole-tree benches, with the skew unit tests
# (the skew_swap and skew_half faults rerun these). The benches are read
# back from build/reference as the stage benches are.
tree-tests: configure
	cmake --build $(BUILD) -j $$(nproc) --target test_timing test_accuracy_tree

skew-check-%: tree-tests $(EXTRACTED) lib
	@status=0; \
	$(BUILD)/tests/unit/test_timing --gtest_filter='Skew.*' || status=1; \
	$(BUILD)/tests/unit/test_accuracy_tree --gtest_filter='accuracy_skew.every_case_$*' || status=1; \
	exit $$status

# committed samples in lib/, which signoff compares with build/lib
lib-sample: lib
	mkdir -p lib
	cp $(LIBS) build/lib/olclocktree_hd__$(CORNER).setup.csv lib/

unit: build $(EXTRACTED) lib
	ctest --test-dir $(BUILD) --output-on-failure -j $$(nproc)

signoff: lib
	@status=0; for kit in $(KITS); do \
	  echo "== signoff run signoff/$$kit.toml"; start=$$(date +%s); \
	  signoff run signoff/$$kit.toml | tee build/signoff.$$kit.out; \
	  code=$${PIPESTATUS[0]}; [ $$code -eq 0 ] || status=$$code; \
	  echo "signoff run signoff/$$kit.toml took $$(( $$(date +%s) - start )) s"; \
	  tail -n 1 build/signoff.$$kit.out | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

clean:
	rm -rf build
