* cmp_offset: funl_cmp's input offset with nominal devices, its designed dead band (review S7) (block bench)
* Not run by signoff: `make cmp-offset` (mk/blocks.mk) writes one copy a corner with the kit's .lib section, the
* supply, the temperature and the input level in place of the four lines marked CORNER, and runs the four locked
* corners, each at its DETI level with the -30 dBm tone at the best code (sh_track's da in the crossings record
* of commit 460e971: tt 1.17 V, ss_hot 1.00, ss_cold 0.94, ff_cold 1.26).
* INA ramps from -25 to +25 mV about INB (0.4 mV a strobe period), both through 6.8 kohm (the DETI follower);
* SWAP low; STROBE at 50 MHz through a kit buf_2 from a 50 ohm source; CMP into a kit buf_2.
* offset_mv: INA - INB where CMP last rises (the ramp's value at that time).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt   $ CORNER
.param vdd=1.8   $ CORNER
.temp 27   $ CORNER
.param vcm=1.17   $ CORNER
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/funl_cmp.spice
vdd vdd 0 {vdd}
vlev lev 0 {vcm}
vramp ina_s lev pwl(0 -25m 195n -25m 2695n 25m)
rina ina_s ina 6.8k
rinb lev inb 6.8k
vst st_s 0 pulse(0 {vdd} 205n 0.2n 0.2n 9.8n 20n)
rst st_s st_in 50
xbt st_in 0 0 vdd vdd stb sky130_fd_sc_hd__buf_2
vsw sw 0 0
xc ina inb sw stb vdd cmp vdd 0 funl_cmp
xbc cmp 0 0 vdd vdd cmpo sky130_fd_sc_hd__buf_2
.save v(cmpo) v(vdd)
.control
set num_threads=1
tran 0.1n 2700n
let vh = v(vdd)[0] / 2
set vhs = $&vh
let tflip = -1
meas tran tflip when v(cmpo)=$vhs rise=last
if tflip lt 0
  echo "cmp_offset: CMP never crossed"
  quit 1
end
let osmv = ((tflip - 195n) / 2500n * 50m - 25m) * 1000
echo "offset_mv = $&osmv"
.endc
.end
