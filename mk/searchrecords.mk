# mk/searchrecords.mk: the records of the search's tolerance, outside CI (funl_meas/search_records.py). Each
# writes its record under doc/records/ with the command, commit, date and every case, a miss or a failure too;
# a case that did not run makes the target fail. Work folders: build/records/tone, build/records/ripple.
#   tone-tolerance  the trim bench with the tone at -32 and -28 dBm at the four corners (nominal devices) and at
#                   ss_hot and ff_cold with detcomp's seeds of the largest and least offset (SEARCH_SAMPLES drawn
#                   a corner): 2 x SEARCH_SAMPLES detcomp runs of about a minute, then 16 trim runs
#   supply-ripple   the trim bench with 20 mV peak of ripple on VDD at 0.3 and 1 MHz, four phases, at ss_hot and
#                   ff_cold: 16 trim runs
# JOBS cases at once (one ngspice thread each, one run folder each).
JOBS ?= 8
SEARCH_SAMPLES ?= 30
TONE_RECORD ?= doc/records/tone_tolerance.md
RIPPLE_RECORD ?= doc/records/supply_ripple.md

.PHONY: tone-tolerance supply-ripple
tone-tolerance: all
	rm -rf build/records/tone
	$(PYTHON) -m funl_meas.search_records tone --record $(TONE_RECORD) --jobs $(JOBS) --samples $(SEARCH_SAMPLES)

supply-ripple: all
	rm -rf build/records/ripple
	$(PYTHON) -m funl_meas.search_records ripple --record $(RIPPLE_RECORD) --jobs $(JOBS)
