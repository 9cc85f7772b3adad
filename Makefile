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

# make test: build from source, the project's own tests, then signoff run on each configuration in signoff/
# (SIGNOFF PASS, or OPEN with every failure on signoff/pending), and the pending list printed.
test: all
	$(MAKE) own-tests
	$(MAKE) signoff

own-tests: $(TESTS)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; \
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
