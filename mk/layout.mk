# mk/layout.mk: the drawn RF core, Magic in batch with the kit's rc file (nothing under build/ is committed).
#   build/layout/funl_esd.gds funl_core.gds funl_bank.gds  from layout/funl_core.tcl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/funl_esd.gds build/layout/funl_core.gds build/layout/funl_bank.gds
BUILD += $(LAYOUT_GDS)
.PHONY: layout
layout: $(LAYOUT_GDS)

# One run of the script draws the three leaves; a stamp stands for the run, so that make runs it once.
$(LAYOUT_GDS): build/layout/.drawn
build/layout/.drawn: layout/funl_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/funl_core.tcl > build/layout/magic.log 2>&1 < /dev/null \
	  || { tail -20 build/layout/magic.log; echo "magic failed on layout/funl_core.tcl"; exit 1; }
	@for g in $(LAYOUT_GDS); do test -s $$g || { tail -20 build/layout/magic.log; echo "no $$g"; exit 1; }; done
	touch $@
