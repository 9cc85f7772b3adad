# Funl: build everything from source, run the project's own tests, sign off.
# Fragments in mk/ add their own targets to BUILD and TESTS (one owner a fragment).
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

BUILD :=
TESTS :=
# the fragments below define targets of their own: plain `make` still builds everything
.DEFAULT_GOAL := all

# xschem leaves -> build/xschem/CELL.spice, each a .subckt in the schematic's pin order.
SCH := $(wildcard xschem/*.sch)
NET := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
BUILD += $(NET)

include $(wildcard mk/*.mk)

.PHONY: all xschem test own-tests signoff demo clean
all: $(BUILD)
xschem: $(NET)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem gave no .subckt for $*"; rm -f $@; exit 1; }

# make test: build from source, then the project's own tests (one after another) beside signoff run on each
# configuration in signoff/ (SIGNOFF PASS, or OPEN with every failure on signoff/pending), all at once: the
# whole macro's run is the longest path, and the rest fit beside it. Each part writes its log in build/ci/,
# and the logs are printed in turn when all have ended, then the pending list; any part that fails fails the test.
test: all
	@rm -rf build/ci && mkdir -p build/ci; \
	( $(MAKE) --no-print-directory -j1 own-tests > build/ci/own-tests.log 2>&1; echo $$? > build/ci/own-tests.rc ) & \
	$(MAKE) --no-print-directory signoff; rc=$$?; wait; \
	echo "---- the project's own tests (build/ci/own-tests.log) ----"; cat build/ci/own-tests.log; \
	test "$$(cat build/ci/own-tests.rc 2>/dev/null)" = 0 || { echo "make test: the project's own tests failed"; rc=1; }; \
	exit $$rc

own-tests: $(TESTS)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@mkdir -p build/ci; rc=0; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/ci/signoff_$$n.log 2>&1; echo $$? > build/ci/signoff_$$n.rc ) & done; wait; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "---- signoff run $$c (build/ci/signoff_$$n.log) ----"; cat build/ci/signoff_$$n.log; \
	  test "$$(cat build/ci/signoff_$$n.rc 2>/dev/null)" = 0 || { echo "signoff run $$c: exit $$(cat build/ci/signoff_$$n.rc 2>/dev/null)"; rc=1; }; done; \
	echo "---- signoff/pending: not met yet, or not built yet ----"; \
	grep -v '^\s*\(#\|$$\)' signoff/pending || true; \
	exit $$rc

# make demo: the whole circuit at tt (the trim bench: search on transistors and logic), then NF and power.
demo: all
	signoff sim signoff/funl.toml trim --corner tt
	signoff sim signoff/funl.toml nf --corner tt
	signoff sim signoff/funl.toml power --corner tt

clean:
	rm -rf build
