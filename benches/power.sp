* power: average supply power of the Funl macro with every block enabled (schematic, estimated wire loads)
* The board of the sp bench; EN and ENCAL high, bias trim code 8, tank code 4; a -30 dBm tone at the antenna;
* the comparator clocked at 50 MHz. Supply power is VDD's, averaged over 160 ns (8 comparator cycles) after
* 100 ns of settling from the operating point. IREF's 100 uA comes from the bench's reference, not from VDD.
.include $ROOT/spice/funl_analog.spice
.param w0 = 7.7133e9
xdut vdd_c 0 rfin rfout det iref en encal bt0 bt1 bt2 bt3 b0 b1 b2 sample swap strobe cmp funl_analog

* ---- board ----
* -30 dBm available at the antenna port: 20 mV peak EMF behind 50 ohm
vs1 s1 0 dc 0 sin(0 20m 1.2276e9)
rs1 s1 p1 50
cdc p1 n1 100p
llg n1 n2 33n
rlg n2 n3 {w0*33n/30}
llb n3 n4 1n
rlb n4 rfin {w0*1n/30}
vs2 s2 0 dc 0
rs2 s2 p2 50
* RFOUT is DC-free behind C1; p2 is the port node.
vmo p2 rfout dc 0
vsup vdd_b 0 {vdd}
lbd vdd_b vdd_m 1n
rbd vdd_m vdd_c {w0*1n/30}
iref 0 iref 100u
rref iref 0 1meg
cdet det 0 2p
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

.save v(vdd_b) i(vsup)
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
.endc
.end
