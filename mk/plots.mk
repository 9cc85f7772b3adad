# make plots RUN=build/signoff/funl: the datasheet's curves (doc/plots/*.png, committed with their generator
# doc/plots/curves.py) from a signoff run of signoff/funl.toml, or from `signoff sim` folders named apart:
#   SP_RUN (spec/sp/C/ at tt ss_hot ss_cold ff_cold), TRIM_RUN (spec/trim/tt/), VALUES_RUN (spec/values.csv).
# Needs matplotlib (pip install matplotlib); not part of `make test` or CI. tests/test_curves.py (the readers,
# no matplotlib) is.
RUN ?= build/signoff/funl
SP_RUN ?= $(RUN)
TRIM_RUN ?= $(RUN)
VALUES_RUN ?= $(RUN)
.PHONY: plots test-curves
plots:
	$(PYTHON) doc/plots/curves.py --sp-run $(SP_RUN) --trim-run $(TRIM_RUN) --values-run $(VALUES_RUN) --out doc/plots

TESTS += test-curves
test-curves:
	$(PYTHON) -m pytest -q tests/test_curves.py
