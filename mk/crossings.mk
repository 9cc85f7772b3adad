# mk/crossings.mk: the crossings record, outside CI (the specification's "The check", last paragraph).
#   crossings         each block's shortest bench once at each crossing corner of benches/crossings/crossings.toml
#                     (fast and hot at low supply, slow and cold at high supply, passives against the
#                     transistors, the coils' metal spread), and the short ones again at the locked corners as
#                     the reference, through `signoff sim`, at most two at once; writes doc/crossings.md. About
#                     30 minutes (five trim runs of about 8 minutes). benches/crossings/gen.py first writes
#                     build/crossings/crossings.toml from that file and signoff/funl.toml's [library], [[cell]]
#                     and [[bench]] entries, so they are never typed twice. Exits non-zero when a run gave no
#                     figures; missed rows are in the record and printed.
#   crossings-record  doc/crossings.md again from the last run's logs in build/crossings/runs, running nothing.
.PHONY: crossings crossings-record
crossings: all
	$(PYTHON) benches/crossings/gen.py
	$(PYTHON) benches/crossings/run.py

crossings-record:
	$(PYTHON) benches/crossings/run.py --record
