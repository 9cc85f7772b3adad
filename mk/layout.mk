# mk/layout.mk: the drawn leaves, Magic in batch with the kit's rc file (nothing under build/ is committed).
#   build/layout/funl_esd.gds funl_core.gds funl_bank.gds funl_clamp.gds  from layout/funl_core.tcl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/funl_esd.gds build/layout/funl_core.gds build/layout/funl_bank.gds \
              build/layout/funl_clamp.gds
BUILD += $(LAYOUT_GDS)
.PHONY: layout
layout: $(LAYOUT_GDS)

# One run of the script draws the four leaves; a stamp stands for the run, so that make runs it once. Magic
# exits 0 on a Tcl error: the script's last line before quit is the proof that it ran to its end.
$(LAYOUT_GDS): build/layout/.drawn
build/layout/.drawn: layout/funl_core.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUT_GDS) $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/funl_core.tcl > build/layout/magic.log 2>&1 < /dev/null \
	  || { tail -20 build/layout/magic.log; echo "magic failed on layout/funl_core.tcl"; exit 1; }
	@grep -qx 'funl_core.tcl: all four leaves written' build/layout/magic.log \
	  || { tail -20 build/layout/magic.log; echo "layout/funl_core.tcl stopped before its end (build/layout/magic.log)"; exit 1; }
	@for g in $(LAYOUT_GDS); do test -s $$g || { tail -20 build/layout/magic.log; echo "no $$g"; exit 1; }; done
	touch $@

# The whole-circuit benches simulate each drawn leaf as signoff's own extraction (signoff extract, Magic, C only)
# with its parallel fingers merged into one multi-finger device each (layout/merge_fingers.py): the same
# netlist, three times faster in a transient than one BSIM4 instance a finger. signoff/funl.toml names the
# merged files as each leaf's `extracted`; signoff matches them against the schematic.
LAYOUT_CELLS := funl_esd funl_core funl_bank funl_clamp
LAYOUT_MERGED := $(LAYOUT_CELLS:%=build/extracted/%.merged.spice)
BUILD += $(LAYOUT_MERGED)
build/extracted/%.merged.spice: build/layout/.drawn signoff/%.toml xschem/%.sch layout/merge_fingers.py
	@mkdir -p build/extracted
	$(MAKE) --no-print-directory build/xschem/$*.spice
	signoff extract signoff/$*.toml $* > build/extracted/$*.extract.log 2>&1 \
	  || { cat build/extracted/$*.extract.log; echo "signoff extract failed on $*"; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# doc/layout.png (committed, with its generator doc/plots/layout_png.py): the four drawn leaves side by side.
PYTHON_EXE ?= python3
.PHONY: layout-png
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout doc/layout.png
