# mk/blocks.mk: block benches outside signoff, run at the four locked corners (the kit's .lib section, supply and
# temperature put in place of a deck's lines marked "$ CORNER"). Work folder: build/blocks/.
#   cmp-enable   funl_cmp's static current with ENCAL high and low (benches/blocks/cmp_enable.sp)
#   cmp-offset   funl_cmp's input offset with nominal devices at each corner's DETI level (benches/blocks/cmp_offset.sp)
#   sh-supply    the held comparison's supply error: DETI - SMP moved by 20 mV peak on VDD at 0.1, 1 and 5 MHz with
#                the sample held (benches/blocks/sh_supply.sp; about 3 minutes a corner)
# Each corner: name, process, supply, temperature, DETI level at the -30 dBm tone (sh_track's da, crossings record
# of commit 460e971).
BLOCK_CORNERS := tt:tt:1.8:27:1.17 ss_hot:ss:1.62:105:1.00 ss_cold:ss:1.62:-40:0.94 ff_cold:ff:1.98:-40:1.26
.PHONY: cmp-enable cmp-offset sh-supply
cmp-enable: build/xschem/funl_cmp.spice
	@$(call run_block,cmp_enable,idd_encal_high_ua idd_encal_low_ua)
cmp-offset: build/xschem/funl_cmp.spice
	@$(call run_block,cmp_offset,offset_mv)
sh-supply: build/xschem/funl_det.spice build/xschem/funl_sh.spice build/xschem/funl_cmp.spice
	@$(call run_block,sh_supply,sup_err_100k_mv sup_err_1m_mv sup_err_5m_mv sup_err_max_mv)

# run_block DECK FIGURES: the deck at every corner of BLOCK_CORNERS, its "$$ CORNER" lines replaced and the kit's
# /opt/pdk paths moved to $(PDK_ROOT); each figure named must be printed once as "name = number", or the target fails.
define run_block
mkdir -p build/blocks; \
for c in $(BLOCK_CORNERS); do IFS=: read n p v t l <<< "$$c"; \
  sed -e "s#^\.lib \(.*\) tt   \$$ CORNER#.lib \1 $$p#" -e "s#^\.param vdd=1.8   \$$ CORNER#.param vdd=$$v#" \
      -e "s#^\.temp 27   \$$ CORNER#.temp $$t#" -e "s#^\.param vcm=1.17   \$$ CORNER#.param vcm=$$l#" \
      -e "s#\.\./\.\./build/#$(CURDIR)/build/#" -e "s#/opt/pdk/#$(PDK_ROOT)/#g" benches/blocks/$(1).sp \
      > build/blocks/$(1)_$$n.sp; \
  grep -q '\$$ CORNER' build/blocks/$(1)_$$n.sp && { echo "$(1): a CORNER line was not replaced"; exit 1; }; \
  (cd build/blocks && ngspice -b $(1)_$$n.sp > $(1)_$$n.log 2>&1) || { echo "$(1): ngspice failed at $$n"; exit 1; }; \
  line=""; for f in $(2); do \
    x=$$(grep -E "^$$f = [-0-9.]" build/blocks/$(1)_$$n.log); \
    test "$$(echo "$$x" | grep -c .)" -eq 1 || { echo "$(1): no single $$f at $$n"; exit 1; }; line="$$line $$x"; \
  done; echo "$$n:$$line"; \
done
endef
