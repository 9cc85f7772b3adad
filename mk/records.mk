# mk/records.mk: recorded runs too long for CI. Each target writes its record under doc/records/ with the
# run's date and commit, a failure too; the record says which command wrote it. Work folders: build/records/.
#   record-r8   review R8: detcomp's mismatch samples at each corner (signoff sim, R8_JOBS processes at once),
#               then the trim bench on the sample of largest |offset_steps| -> doc/records/r8.md. 120 detcomp
#               runs of about a minute and one trim run of up to 11 minutes at that corner.
R8_SAMPLES ?= 30
R8_CORNERS ?= tt,ss_hot,ss_cold,ff_cold
R8_RECORD ?= doc/records/r8.md
R8_JOBS ?= 2

.PHONY: record-r8
record-r8: all
	rm -rf build/records/r8
	$(PYTHON) -m funl_meas.r8_record --record $(R8_RECORD) --samples $(R8_SAMPLES) --corners $(R8_CORNERS) --jobs $(R8_JOBS)
