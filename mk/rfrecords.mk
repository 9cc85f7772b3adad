# mk/rfrecords.mk: records of the RF path, outside CI (each writes a file in doc/records/, saying it did).
#   record-mu20   review S1: the sp bench swept to 20 GHz at every corner; least mu, where and at which code
#   record-strap  review S5: the sp bench at ss_hot with the strap between Ld's return and funl_decap doubled
RF_CORNERS := tt ss_hot ss_cold ff_cold
.PHONY: record-mu20 record-strap

# The first line signoff sim prints for a bench is "BENCH CORNER ...: name=value, name=value, ...".
define rf_figure
sed -n "1s/.*[:,] $(2)=\([^,]*\).*/\1/p" $(1)
endef

record-mu20: all
	@mkdir -p build/records doc/records
	@{ echo "# Stability to 20 GHz (review S1)"; echo; \
	  echo "Written by \`make record-mu20\` (mk/rfrecords.mk) on $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/records' || echo ' with uncommitted changes'):"; \
	  echo "\`signoff sim signoff/funl.toml sp --corner C --at fwide=20e9\`, the sp bench's wide sweep taken from 0.1 to"; \
	  echo "20 GHz (50 points a decade), all eight codes, with the bondwires of every pin (benches/board.spice) and the"; \
	  echo "drawn core extracted. Lumped coils keep their loss resistance fixed at its f0 value: above a few GHz"; \
	  echo "their skin-effect loss is higher than modelled, so these figures lean pessimistic."; echo; \
	  echo "| corner | least mu, 0.1-20 GHz | at (GHz) | code | S21 at f0, that code (dB) |"; echo "|---|---|---|---|---|"; } > build/records/mu_20ghz.md
	@for c in $(RF_CORNERS); do \
	  signoff sim signoff/funl.toml sp --corner $$c --at fwide=20e9 --out build/records/mu20_$$c > build/records/mu20_$$c.log 2>&1 \
	    || { echo "record-mu20: signoff sim failed at $$c (build/records/mu20_$$c.log)"; exit 1; }; \
	  grep -m1 "^sp $$c fwide=[^d]*:" build/records/mu20_$$c.log > build/records/mu20_$$c.line \
	    || { echo "record-mu20: no figures at $$c"; exit 1; }; \
	  m=$$($(call rf_figure,build/records/mu20_$$c.line,mu_min)); g=$$($(call rf_figure,build/records/mu20_$$c.line,mu_min_ghz)); \
	  k=$$($(call rf_figure,build/records/mu20_$$c.line,mu_min_code)); \
	  s=$$($(call rf_figure,build/records/mu20_$$c.line,s21_code$${k}_db)); \
	  test -n "$$m" -a -n "$$g" -a -n "$$k" -a -n "$$s" || { echo "record-mu20: a figure is missing at $$c"; exit 1; }; \
	  echo "| $$c | $$m | $$g | $$k | $$s |" >> build/records/mu_20ghz.md; \
	done
	cp build/records/mu_20ghz.md doc/records/mu_20ghz.md
	@cat doc/records/mu_20ghz.md

record-strap: all
	@mkdir -p build/records doc/records
	@for k in 1 2; do \
	  signoff sim signoff/funl.toml sp --corner ss_hot --at strap_scale=$$k --out build/records/strap_$$k > build/records/strap_$$k.log 2>&1 \
	    || { echo "record-strap: signoff sim failed (build/records/strap_$$k.log)"; exit 1; }; \
	  grep -m1 "^sp ss_hot strap_scale=[^d]*:" build/records/strap_$$k.log > build/records/strap_$$k.line \
	    || { echo "record-strap: no figures with the strap at $$k x"; exit 1; }; \
	done
	@{ echo "# The decoupling strap doubled (review S5)"; echo; \
	  echo "Written by \`make record-strap\` (mk/rfrecords.mk) on $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/records' || echo ' with uncommitted changes'):"; \
	  echo "\`signoff sim signoff/funl.toml sp --corner ss_hot --at strap_scale=K\`: the estimated strap between Ld's"; \
	  echo "return and funl_decap (0.1 nH, 0.05 ohm in spice/funl_analog.spice) at its estimate (K = 1) and doubled"; \
	  echo "(K = 2), drawn core extracted."; echo; \
	  echo "| strap | worst S11 (dB) | least mu | S21 at f0 by code 0..7 (dB) |"; echo "|---|---|---|---|"; } > build/records/strap.md
	@for k in 1 2; do \
	  l=build/records/strap_$$k.line; s11=$$($(call rf_figure,$$l,s11_max_db)); mu=$$($(call rf_figure,$$l,mu_min)); \
	  row=""; for c in 0 1 2 3 4 5 6 7; do v=$$($(call rf_figure,$$l,s21_code$${c}_db)); test -n "$$v" || { echo "record-strap: S21 of code $$c missing"; exit 1; }; row="$$row $$v"; done; \
	  test -n "$$s11" -a -n "$$mu" || { echo "record-strap: a figure is missing"; exit 1; }; \
	  echo "| $$k x 0.1 nH | $$s11 | $$mu |$$row |" >> build/records/strap.md; \
	done
	cp build/records/strap.md doc/records/strap.md
	@cat doc/records/strap.md

# record-r10  reviews R10 and S8: the whole macro at rising input levels at ss_cold and ff_cold (benches/records/),
#             the transistors' input P1dB against the model's, and the peak device voltages -> doc/records/r10_p1db.md
.PHONY: record-r10
record-r10: all
	$(PYTHON) -m funl_meas.r10_record --record doc/records/r10_p1db.md
