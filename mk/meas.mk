# funl_meas, layout/merge_fingers.py, the crossings scripts, the bank_off, sh_supply, clamp and bias_trim decks' measurements and the
# compression deck's M1 probe: their own tests (known answers, both orders of every worst, garbled inputs).
TESTS += test-meas
.PHONY: test-meas
test-meas:
	$(PYTHON) -m pytest -q tests/test_meas.py tests/test_trim_bench.py tests/test_decks.py tests/test_r8_record.py \
	  tests/test_merge_fingers.py tests/test_crossings.py tests/test_records.py tests/test_bank_off.py \
	  tests/test_search_records.py tests/test_core_probe.py tests/test_sh_supply.py tests/test_clamp_bench.py \
	  tests/test_bias_trim.py
