# ----------------------------------------------------------------------
# Makefile: build, characterisation and test targets
# ----------------------------------------------------------------------
# make run    builds, extracts the netlists, characterises both kits afresh and writes the libraries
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

.PHONY: run test build char lib lib-sample unit signoff corner clean

run: char
	$(MAKE) --no-print-directory lib corner
	@echo "libraries written:"
	@for lib in $(LIBS); do echo "  $$lib"; done

test: unit signoff

# A build folder copied from another checkout (signoff's fault copies)
# holds a cache that names the other source tree, so it is configured afresh
build:
	@if [ -f $(BUILD)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(BUILD)/CMakeCache.txt; then \
	  echo "$(BUILD) was configured for another source tree; configuring afresh"; rm -rf $(BUILD); fi
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $$(nproc)

$(EXTRACTED): decks/cells.toml
	signoff extract signoff/hdll.toml $$(sed -n 's/.*name = "\(sky130_fd_sc_hdll__[a-z0-9_]*\)".*/\1/p' decks/cells.toml)
	signoff extract signoff/hd.toml $$(sed -n 's/.*name = "\(sky130_fd_sc_hd__[a-z0-9_]*\)".*/\1/p' decks/cells.toml)
	touch $@

$(CHARACTERISED): | build $(EXTRACTED)
	rm -rf build/char build/runs
	$(TOOL) characterise -j $(JOBS)
	touch $@

char: build $(EXTRACTED)
	rm -f $(CHARACTERISED)
	$(MAKE) --no-print-directory $(CHARACTERISED)

lib: build $(CHARACTERISED)
	@for kit in $(KITS); do $(TOOL) liberty --kit $$kit || exit 1; done

corner: build
	$(TOOL) corner

# committed samples in lib/, which signoff compares with build/lib
lib-sample: lib
	mkdir -p lib
	cp $(LIBS) lib/

unit: build $(EXTRACTED)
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
