# Funl: build everything from source, run the project's own tests, sign off.
# Fragments in mk/ add their own targets to BUILD and TESTS (one owner a fragment).
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

BUILD :=
TESTS :=

# xschem leaves -> build/xschem/CELL.spice, each a .subckt in the schematic's pin order.
SCH := $(wildcard xschem/*.sch)
NET := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
BUILD += $(NET)

include $(wildcard mk/*.mk)

.PHONY: all xschem test demo clean
all: $(BUILD)
xschem: $(NET)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem gave no .subckt for $*"; rm -f $@; exit 1; }

test: all $(TESTS)

clean:
	rm -rf build
