* power: average supply power of the Funl macro with every block enabled (schematic, estimated wire loads)
* The board of the sp bench; EN and ENCAL high, bias trim code 8, tank code 4; a -30 dBm tone at the antenna;
* the comparator clocked at 50 MHz. Supply power is VDD's, averaged over 160 ns (8 comparator cycles) after
* 100 ns of settling from the operating point. IREF's 100 uA comes from the bench's reference, not from VDD.
.include $ROOT/spice/funl_analog.spice
.include $ROOT/benches/board.spice

* ---- board: benches/board.spice, and here the ports' sources and the controls ----
* -30 dBm available at the antenna port: 20 mV peak EMF behind 50 ohm
vs1 s1 0 dc 0 sin(0 20m 1.2276e9)
rs1 s1 p1 50
vs2 s2 0 dc 0
rs2 s2 p2 50
* static controls through 1 kohm (EN, ENCAL high; bias trim code 8; the logic's outputs parked low)
ven ven_s 0 {vdd}
ren ven_s en 1k
vencal vencal_s 0 {vdd}
rencal vencal_s encal 1k
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vsample sample_s 0 pulse(0 {vdd} 12n 0.2n 0.2n 19.8n 40n)
rsample sample_s sample 50
vswap swap_s 0 pulse(0 {vdd} 2n 0.2n 0.2n 39.8n 80n)
rswap swap_s swap 50
* the comparator clocked at 50 MHz through 50 ohm, 0.2 ns edges; the sample switch and crossbar toggling
vstrobe strobe_s 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
rstrobe strobe_s strobe 50

.save v(vdd_b) i(vsup) v(xdut.vcas) v(xdut.xcore.n1) v(xdut.s) v(xdut.vg)
.control
set num_threads=1
tran 5p 260n 0 20p
let pw = -v(vdd_b)*i(vsup)
meas tran pavg avg pw from=100n to=260n
if pavg le 0
  echo "power: no supply power measured"
  quit 1
end
let p_mw = pavg*1e3
echo "p_mw = $&p_mw"
* the cascode's bias and M1's drain-source voltage (review S6), averaged over the same window
let vds1_v = v(xdut.xcore.n1) - v(xdut.s)
meas tran vcas avg v(xdut.vcas) from=100n to=260n
meas tran vds1 avg vds1_v from=100n to=260n
meas tran vgate avg v(xdut.vg) from=100n to=260n
echo "vcas_v = $&vcas"
echo "vds1_v = $&vds1"
echo "vg_v = $&vgate"
.endc
.end
