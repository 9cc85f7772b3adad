# mk/esdrecords.mk: the strike record of review C2, outside CI (it writes a file in doc/records/, saying it did).
#   record-hbm   a human-body-model strike into each pin pair of the whole macro, both polarities, at tt and
#                ss_hot, with the kit's transistor models alone and with the forward junctions as diodes:
#                `signoff sim benches/records/records.toml hbm_strike --corner C --at pair=P --at pol=S --at jdiode=J`
#                (benches/blocks/hbm_strike.sp), HBM_JOBS runs at a time (2 by default), each in its own folder
#                build/records/hbm_ID
#                -> doc/records/hbm.md
# HBM_FLAGS (empty by default) goes to every signoff sim: `make record-hbm HBM_FLAGS=--schematic` simulates every
# leaf's schematic, and then only the schematics' netlists are built first.
HBM_FLAGS ?=
HBM_CORNERS := tt ss_hot
# runs at a time (each one thread)
HBM_JOBS ?= 2
# pair number (the deck's parameter pair) : name : the pin pair, struck against grounded
HBM_PAIRS := 1:vdd_vss:VDD/VSS 2:rfin_vssi:RFIN/VSSI 3:vss_vssi:VSS/VSSI
HBM_DEPS := $(if $(filter --schematic,$(HBM_FLAGS)),$(NET),all)
.PHONY: record-hbm hbm-table

# A run's figures are read from the line signoff sim prints for it ("hbm_strike CORNER ...: name=value, ...")
# with rf_figure (mk/rfrecords.mk). hbm-table reads the runs' logs from HBM_RUNS and writes HBM_DOC (tests point
# both elsewhere: tests/test_hbm_table.py).
HBM_RUNS ?= build/records
HBM_DOC ?= doc/records/hbm.md

record-hbm: $(HBM_DEPS)
	@rm -rf build/records/hbm_* && mkdir -p build/records doc/records
	@for c in $(HBM_CORNERS); do for q in $(HBM_PAIRS); do IFS=: read p n pins <<< "$$q"; for s in 1 -1; do for j in 0 1; do \
	  id=$$n\_$$( [ $$s = 1 ] && echo pos || echo neg )_$$c\_j$$j; \
	  while [ "$$(jobs -rp | wc -l)" -ge $(HBM_JOBS) ]; do wait -n; done; \
	  ( t0=$$(date +%s); \
	    signoff sim benches/records/records.toml hbm_strike --corner $$c --at pair=$$p --at pol=$$s --at jdiode=$$j -j 1 $(HBM_FLAGS) \
	      --out build/records/hbm_$$id > build/records/hbm_$$id.log 2>&1; echo $$? > build/records/hbm_$$id.rc; \
	    echo $$(( $$(date +%s) - t0 )) > build/records/hbm_$$id.sec; \
	    echo "record-hbm: $$id done in $$(cat build/records/hbm_$$id.sec) s (exit $$(cat build/records/hbm_$$id.rc))" ) & \
	done; done; done; done; wait
	@$(MAKE) --no-print-directory hbm-table HBM_FLAGS='$(HBM_FLAGS)'

# hbm-table: doc/records/hbm.md from the runs' logs in build/records/ (record-hbm runs it last)
hbm-table:
	@{ echo "# HBM strikes on the pin pairs (review C2)"; echo; \
	  echo "Written by \`make record-hbm$(if $(HBM_FLAGS), HBM_FLAGS=$(HBM_FLAGS))\` (mk/esdrecords.mk) on $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/records' || echo ' with uncommitted changes'):"; \
	  echo "\`signoff sim benches/records/records.toml hbm_strike --corner C --at pair=P --at pol=S --at jdiode=J$(if $(HBM_FLAGS), $(HBM_FLAGS))\`"; \
	  echo "(benches/blocks/hbm_strike.sp), $(if $(filter --schematic,$(HBM_FLAGS)),every leaf's schematic,the drawn leaves extracted)."; \
	  echo "The whole macro, unpowered, takes the standard HBM network (100 pF at +-2 kV, 1.5 kohm, 5 uH: 1.25 A peak"; \
	  echo "into a short, about 7 ns rise, 150 ns decay) into the struck pin against the grounded pin, each through"; \
	  echo "its bondwires (benches/board.spice); the other supply pins float but for the macro's own devices, and"; \
	  echo "the signal pins are open but for 1 Mohm to VSS. Voltages are between the macro's pins (inside the"; \
	  echo "bonds), the largest and the least over 600 ns; the current is the strike's peak, signed as the strike."; echo; \
	  echo "Junctions: \"BSIM\" is the kit's transistor models alone, whose every drain and source junction sits behind"; \
	  echo "a fixed 50 ohm body network (rbodymod 1, whatever the device's size: about 30 ohm through a 140 um"; \
	  echo "clamp's drain at an ampere); \"diodes\" adds the strike's forward junctions (MP1's and MN1's drains at the"; \
	  echo "pad, MCL's drains) as the kit's diodes of their extracted area and edge (jdiode = 1)."; echo; \
	  echo "Runs that stop: the kit's diode_pw2nd_05v5 steps its charge where its forward bias crosses 0.1 V, and"; \
	  echo "where a floating net drifts slowly across it ngspice's step collapses (benches/blocks/hbm_strike.sp)."; echo; \
	  echo "The kit's BSIM and diode models are outside their range at these currents: no snapback, no series"; \
	  echo "resistance in the kit's diode model, no heating. Every figure is an estimate."; echo; \
	  echo "| pin pair | strike | corner | junctions | peak current (A) | peak voltages, largest / least (V) | aim | met | run (s) |"; \
	  echo "|---|---|---|---|---|---|---|---|---|"; } > $(HBM_RUNS)/hbm.md
	@fail=0; for q in $(HBM_PAIRS); do IFS=: read p n pins <<< "$$q"; for s in 1 -1; do for c in $(HBM_CORNERS); do for j in 0 1; do \
	  pol=$$( [ $$s = 1 ] && echo pos || echo neg ); id=$$n\_$$pol\_$$c\_j$$j; l=$(HBM_RUNS)/hbm_$$id.line; \
	  jn=$$( [ $$j = 1 ] && echo diodes || echo BSIM ); sg=$$( [ $$s = 1 ] && echo + || echo - ); \
	  grep -m1 "^hbm_strike $$c [^:]*pair=[^:]*:" $(HBM_RUNS)/hbm_$$id.log > $$l 2>/dev/null || echo "no output" > $$l; \
	  if [ "$$(cat $(HBM_RUNS)/hbm_$$id.rc 2>/dev/null)" != 0 ] || ! grep -q "istrike_peak_a=" $$l; then \
	    why=$$(sed -e 's/^[^:]*: //' -e 's/; see .*//' -e 's/|/ /g' $$l | cut -c1-160); fail=1; \
	    echo "record-hbm: no figures for $$id ($(HBM_RUNS)/hbm_$$id.log)"; \
	    echo "| $$pins | $${sg}2 kV | $$c | $$jn | - | **no figure**: $$why | - | **stopped, unjudged** | $$(cat $(HBM_RUNS)/hbm_$$id.sec) |" >> $(HBM_RUNS)/hbm.md; \
	    continue; fi; \
	  case $$p in 1) figs="vdd_vss";; 2) figs="rfin_vssi vdd_vss vss_vssi";; 3) figs="vss_vssi";; esac; \
	  ia=$$($(call rf_figure,$$l,istrike_peak_a)); \
	  echo "$$ia" | grep -Eq '^-?[0-9.]+([eE][-+]?[0-9]+)?$$' || { echo "record-hbm: istrike_peak_a missing for $$id"; exit 1; }; \
	  cell=""; for f in $$figs; do \
	    hi=$$($(call rf_figure,$$l,$${f}_max_v)); lo=$$($(call rf_figure,$$l,$${f}_min_v)); \
	    for v in "$$hi" "$$lo"; do echo "$$v" | grep -Eq '^-?[0-9.]+([eE][-+]?[0-9]+)?$$' \
	      || { echo "record-hbm: $$f missing for $$id"; exit 1; }; done; \
	    name=$$(echo $$f | tr a-z A-Z | sed 's/_/ - /'); \
	    cell="$$cell$${cell:+; }$$name $$(printf '%.3g / %.3g' $$hi $$lo)"; \
	    eval "hi_$$f=$$hi lo_$$f=$$lo"; \
	  done; \
	  case $$p in \
	    1) aim="-2.5 V <= VDD - VSS <= 2.5 V"; \
	       met=$$(awk -v a=$$hi_vdd_vss -v b=$$lo_vdd_vss 'BEGIN { print (a <= 2.5 && b >= -2.5) ? "yes" : "no" }');; \
	    2) aim="-2 V <= RFIN - VSSI <= 4.5 V"; \
	       met=$$(awk -v a=$$hi_rfin_vssi -v b=$$lo_rfin_vssi 'BEGIN { print (a <= 4.5 && b >= -2) ? "yes" : "no" }');; \
	    3) aim="-1.5 V <= VSS - VSSI <= 1.5 V"; \
	       met=$$(awk -v a=$$hi_vss_vssi -v b=$$lo_vss_vssi 'BEGIN { print (a <= 1.5 && b >= -1.5) ? "yes" : "no" }');; \
	  esac; \
	  echo "| $$pins | $${sg}2 kV | $$c | $$jn | $$(printf '%.3g' $$ia) | $$cell | $$aim | $$met | $$(cat $(HBM_RUNS)/hbm_$$id.sec) |" >> $(HBM_RUNS)/hbm.md; \
	done; done; done; done; \
	cp $(HBM_RUNS)/hbm.md $(HBM_DOC); cat $(HBM_DOC); \
	test $$fail = 0 || { echo "record-hbm: some strikes gave no figure (marked in $(HBM_DOC))"; exit 1; }

# the table's own test (stand-in logs: known figures, both sides of an aim, runs that stopped or left no log)
TESTS += test-hbm-table
.PHONY: test-hbm-table
test-hbm-table:
	$(PYTHON) -m pytest -q tests/test_hbm_table.py
