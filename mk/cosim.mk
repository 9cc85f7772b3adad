# mk/cosim.mk: the trim logic rtl/funl_trim.sv.
#   build/cosim/funl_trim_cosim.so  d_cosim library (ngspice's vlnggen script, Verilator), built out of tree
#   test-rtl    Icarus tests in tests/rtl/ and a Verilator lint; closing line "N passed, M failed"
#   synth-rtl   Yosys synthesis on sky130_fd_sc_hd (tt liberty): cell count, at most TRIM_MAX_CELLS
#   test-cosim  tests/cases/cosim_smoke.sp: the library in ngspice at tt with kit buffers; the search must end
TRIM_RTL := rtl/funl_trim.sv
TRIM_COSIM_RTL := rtl/funl_trim_cosim.sv $(TRIM_RTL)
TRIM_SO := build/cosim/funl_trim_cosim.so
TRIM_TBS := reset search encal encal_reset s7
TRIM_ENV := tests/rtl/trim_env.sv
TRIM_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
TRIM_MAX_CELLS := 200

BUILD += $(TRIM_SO)
TESTS += test-rtl synth-rtl test-cosim

.PHONY: test-rtl synth-rtl test-cosim lint-rtl

# vlnggen names its output after the first argument ending in ".v", so the wrapper goes in as a link of that
# name (Verilator reads it as SystemVerilog all the same). It exits 0 on failure: the library's presence is
# the test. -Wall makes every Verilator warning an error.
$(TRIM_SO): $(TRIM_COSIM_RTL)
	rm -rf build/cosim/vlnggen
	mkdir -p build/cosim/vlnggen
	ln -s ../../../rtl/funl_trim_cosim.sv build/cosim/vlnggen/funl_trim_cosim.v
	cd build/cosim/vlnggen && TMPDIR=/tmp ngspice vlnggen -- --top-module funl_trim_cosim -Wall \
	  funl_trim_cosim.v ../../../rtl/funl_trim.sv > vlnggen.log 2>&1 < /dev/null
	@test -f build/cosim/vlnggen/funl_trim_cosim.so || { cat build/cosim/vlnggen/vlnggen.log; \
	  echo "vlnggen made no library"; exit 1; }
	cp build/cosim/vlnggen/funl_trim_cosim.so $@

lint-rtl:
	TMPDIR=/tmp verilator --lint-only -Wall --top-module funl_trim_cosim $(TRIM_COSIM_RTL)

build/rtl/tb_%.vvp: tests/rtl/tb_%.sv $(TRIM_ENV) $(TRIM_RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(TRIM_ENV) $< $(TRIM_RTL)

# Each test bench prints "PASS case" or "FAIL case: why" per case and "RESULT tb cases=N failed=M"; one with
# no RESULT line, or a non-zero exit with no failed case, counts as one failure. Logs in build/rtl/. The totals
# are printed as figures too ("cases = N", "failures = M") before the closing line.
test-rtl: lint-rtl $(TRIM_TBS:%=build/rtl/tb_%.vvp)
	@pass=0; fail=0; \
	for t in $(TRIM_TBS); do \
	  vvp -n build/rtl/tb_$$t.vvp > build/rtl/tb_$$t.log 2>&1; rc=$$?; \
	  grep -E '^(FAIL|MON) ' build/rtl/tb_$$t.log | head -20; \
	  line=$$(grep '^RESULT ' build/rtl/tb_$$t.log | tail -1); \
	  n=$$(echo "$$line" | sed -n 's/.* cases=\([0-9][0-9]*\) failed=\([0-9][0-9]*\)$$/\1/p'); \
	  m=$$(echo "$$line" | sed -n 's/.* cases=\([0-9][0-9]*\) failed=\([0-9][0-9]*\)$$/\2/p'); \
	  if [ -z "$$n" ] || [ -z "$$m" ]; then echo "tb_$$t: no result (exit $$rc)"; fail=$$((fail + 1)); continue; fi; \
	  if [ $$rc -ne 0 ] && [ $$m -eq 0 ]; then echo "tb_$$t: exit $$rc"; m=1; n=$$((n + 1)); fi; \
	  echo "$$line"; \
	  pass=$$((pass + n - m)); fail=$$((fail + m)); \
	done; \
	echo "cases = $$((pass + fail))"; echo "failures = $$fail"; \
	echo "$$pass passed, $$fail failed"; test $$fail -eq 0

build/rtl/funl_trim_synth.txt: $(TRIM_RTL)
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/funl_trim_synth.log -p "read_slang $<; synth -top funl_trim; \
	  dfflibmap -liberty $(TRIM_LIB); abc -liberty $(TRIM_LIB) -dont_use *lpflow*; opt_clean; \
	  tee -q -o $@ stat -liberty $(TRIM_LIB)"

synth-rtl: build/rtl/funl_trim_synth.txt
	@n=$$(awk '$$NF == "cells" { print $$1; exit }' $<); \
	echo "funl_trim: $$n cells on sky130_fd_sc_hd, at most $(TRIM_MAX_CELLS)"; \
	test -n "$$n" && test "$$n" -le $(TRIM_MAX_CELLS)

# The smoke deck takes its models from a small file written here (kit models at tt, kit cells, vdd, temp).
build/cosim/cosim_smoke_tt.sp: tests/cases/cosim_smoke.sp
	@mkdir -p build/cosim
	printf '%s\n' '* cosim_smoke at tt (written by mk/cosim.mk)' \
	  '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' \
	  '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' \
	  '.param vdd=1.8' '.temp 27' '.include $(CURDIR)/tests/cases/cosim_smoke.sp' '.end' > $@

test-cosim: $(TRIM_SO) build/cosim/cosim_smoke_tt.sp
	ngspice -b build/cosim/cosim_smoke_tt.sp > build/cosim/cosim_smoke_tt.log 2>&1 < /dev/null
	@grep -E '^[a-z_0-9]+ = ' build/cosim/cosim_smoke_tt.log
	@grep -qx 'code_reset = 5' build/cosim/cosim_smoke_tt.log && grep -qx 'code = 3' build/cosim/cosim_smoke_tt.log \
	  && grep -qx 'code_after_encal_low = 3' build/cosim/cosim_smoke_tt.log \
	  && grep -qx 'done_edge = 100' build/cosim/cosim_smoke_tt.log \
	  && echo "cosim smoke: passed" || { echo "cosim smoke: FAILED (build/cosim/cosim_smoke_tt.log)"; exit 1; }
