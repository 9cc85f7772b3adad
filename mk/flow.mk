# mk/flow.mk: funl_trim through the kit's stock OpenROAD flow on sky130hd (flow/run.sh, about a minute and a half
# on two cores). Not in TESTS: signoff runs flow/run.sh as the bench "flow".
#   flow               the flow into build/flow; prints route_violations, setup_slack_ns, hold_slack_ns
#   test-flow-figures  the tests of its report reader (funl_meas/flow_figures.py)
TESTS += test-flow-figures

.PHONY: flow test-flow-figures
flow:
	env -u SIGNOFF_DIR bash flow/run.sh

test-flow-figures:
	$(PYTHON) -m pytest -q tests/test_flow_figures.py
