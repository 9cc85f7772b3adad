# mk/logic.mk: the logic bench (signoff's command bench "logic", no corners), outside signoff too.
#   test-logic  benches/logic/run.sh: the Verilator self-checking bench of rtl/funl_trim.sv around the model
#               (benches/logic/tb_logic.sv with model/funl_model.sv and model/params_tt.txt) and the Icarus
#               reset test, built from the sources into build/logic; prints "cases = N" and "failures = M" and
#               passes on "failures = 0" alone (a run with no figure fails)
TESTS += test-logic
.PHONY: test-logic
test-logic:
	@mkdir -p build
	@set -o pipefail; bash benches/logic/run.sh | tee build/logic.out
	@grep -qx 'failures = 0' build/logic.out || { echo "test-logic: failed"; exit 1; }
