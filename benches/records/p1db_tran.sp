* p1db_tran: the whole Funl macro driven by a tone at one available input level, for the compression record
* (review R10) and the peak device voltages (review S8). Run by `make record-r10` (mk/rfrecords.mk) through
* benches/records/records.toml, one level and tank code a run: --at pin=DBM --at code=K.
* The board of every bench (benches/board.spice); EN high, ENCAL low (the operating state after the trim: the
* detector, sample and comparator off), bias trim code 8, the tank code K on B2..B0. The tone (f0, EMF peak
* sqrt(8 R P) behind 50 ohm, so P dBm available) starts at 0; the window is 100 periods after 100 ns of settling
* (input loop Q about 3, tank loaded Q 7.5 to 9: both settle within about 10 ns).
* Writes p1db.dat (time, the nodes below and M1's drain current); funl_meas.p1db_post fits the tone at RFOUT's
* port and prints the gain, the peak voltages and M1's peak and least drain current.
.include $ROOT/spice/funl_analog.spice
.include $ROOT/benches/board.spice

.param pin = -30
.param code = 0
.param pdbm = {pin}
.param kcode = {code}
.param vemf = {sqrt(8 * 50 * 1e-3 * pwr(10, pdbm / 10))}
vs1 s1 0 dc 0 sin(0 {vemf} 1.2276e9)
rs1 s1 p1 50
vs2 s2 0 dc 0
* the level as a node, for the log's pin_dbm line
vpin pin_n 0 {pdbm}
rpin pin_n 0 1meg
rs2 s2 p2 50
* static controls through 1 kohm (EN high, ENCAL low; bias trim code 8); the tank code on the logic's pins
ven ven_s 0 {vdd}
ren ven_s en 1k
vencal encal 0 0
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 {vdd}
vb0 b0 0 {vdd * (kcode - 2 * floor(kcode / 2))}
vb1 b1 0 {vdd * (floor(kcode / 2) - 2 * floor(kcode / 4))}
vb2 b2 0 {vdd * floor(kcode / 4)}
vsample sample 0 0
vswap swap 0 0
vstrobe strobe 0 0

.save v(p2) v(rfin) v(vdd_c) v(vssi_c) v(vss_c) v(xdut.d) v(xdut.s) v(xdut.g) v(xdut.vcas) v(xdut.xcore.n1)
+ v(xdut.xbank.x0) v(xdut.xbank.x1) v(xdut.xbank.x2) v(b0) v(b1) v(b2) v(pin_n)
.control
set num_threads=1
* M1's drain current: funl_meas.core_probe finds M1 by its nodes in funl_core as filled into this run
* (cells.spice: the merged extraction) and writes a script that sets m1_id to its vector,
* @m.xdut.xcore.INST.msky130_fd_pr__nfet_01v8[id]. `source` reads that script as a circuit of its own and makes
* it current; remcirc drops it, and this deck's circuit is current again. When the probe fails it writes no script,
* and ngspice stops at `source` with a fatal error.
shell PYTHONPATH=$ROOT python3 -m funl_meas.core_probe cells.spice xdut.xcore m1_probe.ctl
source m1_probe.ctl
remcirc
save $m1_id
tran 20p 182n 0 25p
wrdata p1db.dat v(p2) v(rfin) v(vdd_c) v(vssi_c) v(vss_c) v(xdut.d) v(xdut.s) v(xdut.g) v(xdut.vcas)
+ v(xdut.xcore.n1) v(xdut.xbank.x0) v(xdut.xbank.x1) v(xdut.xbank.x2) v(b0) v(b1) v(b2) $m1_id
let pin_v = v(pin_n)[0]
echo "pin_dbm = $&pin_v"
.endc
.end
