# mk/blocks.mk: block benches outside signoff, run at the four locked corners (the kit's .lib section, supply and
# temperature put in place of a deck's lines marked "$ CORNER"). Work folder: build/blocks/.
#   cmp-enable   funl_cmp's static current with ENCAL high and low (benches/blocks/cmp_enable.sp)
BLOCK_CORNERS := tt:tt:1.8:27 ss_hot:ss:1.62:105 ss_cold:ss:1.62:-40 ff_cold:ff:1.98:-40
.PHONY: cmp-enable
cmp-enable: build/xschem/funl_cmp.spice
	@mkdir -p build/blocks
	@for c in $(BLOCK_CORNERS); do IFS=: read n p v t <<< "$$c"; \
	  sed -e "s#^\.lib \(.*\) tt   \$$ CORNER#.lib \1 $$p#" -e "s#^\.param vdd=1.8   \$$ CORNER#.param vdd=$$v#" \
	      -e "s#^\.temp 27   \$$ CORNER#.temp $$t#" -e "s#\.\./\.\./build/#$(CURDIR)/build/#" \
	      benches/blocks/cmp_enable.sp > build/blocks/cmp_enable_$$n.sp; \
	  grep -q '\$$ CORNER' build/blocks/cmp_enable_$$n.sp && { echo "cmp-enable: a CORNER line was not replaced"; exit 1; }; \
	  (cd build/blocks && ngspice -b cmp_enable_$$n.sp > cmp_enable_$$n.log 2>&1) || { echo "cmp-enable: ngspice failed at $$n"; exit 1; }; \
	  echo "$$n: $$(grep -E '^idd_encal_(high|low)_ua = ' build/blocks/cmp_enable_$$n.log | tr '\n' ' ')"; \
	  test $$(grep -cE '^idd_encal_(high|low)_ua = [-0-9.]' build/blocks/cmp_enable_$$n.log) -eq 2 || { echo "cmp-enable: no figures at $$n"; exit 1; }; \
	done
