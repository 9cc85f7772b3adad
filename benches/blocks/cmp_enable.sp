* cmp_enable: funl_cmp's static supply current with ENCAL high and with ENCAL low (block bench)
* Not run by signoff: `make cmp-enable` (mk/blocks.mk) writes one copy a corner with the kit's .lib section, the
* supply and the temperature in place of the three lines marked CORNER, and runs the four locked corners.
* Both inputs near the middle of DETI's range (1.2 V, INB 1 mV lower), SWAP low, STROBE held low (the logic holds
* it low while ENCAL is low): the current is the preamp's alone. ENCAL falls at 500 ns.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt   $ CORNER
.param vdd=1.8   $ CORNER
.temp 27   $ CORNER
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/funl_cmp.spice
vdd vdd 0 {vdd}
vina ina 0 1.2
vinb inb 0 1.199
ven en 0 pwl(0 {vdd} 500n {vdd} 500.2n 0)
vst st 0 0
vsw sw 0 0
xc ina inb sw st en cmp vdd 0 funl_cmp
.control
set num_threads=1
tran 0.1n 1000n
meas tran i_on avg i(vdd) from=300n to=500n
meas tran i_off avg i(vdd) from=600n to=1000n
let on_ua = -i_on * 1e6
let off_ua = -i_off * 1e6
echo "idd_encal_high_ua = $&on_ua"
echo "idd_encal_low_ua = $&off_ua"
.endc
.end
