* sp: S-parameters of the Funl macro at all eight tank codes (the drawn leaves as their extraction where drawn)
* Port 1 is the antenna port: 50 ohm, then the board's 25 pF DC block, the 33 nH gate coil and the 1 nH
* bondwire (both lumped, Q 30 at f0). Port 2 is RFOUT with 50 ohm. VDD comes through a 1 nH bond (Q 30).
* For each code: a forward .ac (2 V EMF behind 50 ohm at port 1) and a reverse one (at port 2); the post script
* (funl_meas.sp_post) turns the port voltages into S11, S21, S12, S22, mu and the figures.
* Writes sp_band_K.dat (1.21..1.25 GHz, 1.6 MHz steps, f0 on the grid) and sp_wide_K.dat (0.1..6 GHz, 50 a decade),
* and sp_mid_K.dat (0.9..1.6 GHz, 5 MHz steps, f0 not on the grid) for the datasheet's S21 plot and the input
* resonance (where Im Z at the antenna port crosses zero, interpolated; funl_meas.sp_post's f_in_offset figures).
.include $ROOT/spice/funl_analog.spice
.include $ROOT/benches/board.spice

* ---- board: benches/board.spice, and here the ports' sources and the controls ----
vs1 s1 0 dc 0 ac 2
rs1 s1 p1 50
vs2 s2 0 dc 0 ac 0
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
vb2 b2 0 0
vsample sample 0 0
vswap swap 0 0
vstrobe strobe 0 0
* the wide sweep's top (6 GHz for the rows; the record of review S1 sets 20 GHz), read back after the op
.param fwide = 6e9
vfw fwide_n 0 {fwide}
rfw fwide_n 0 1meg

.control
set num_threads=1
set wr_singlescale = false
op
let vhi = v(vdd_b)
set vh = $&vhi
let fwv = v(fwide_n)
set fw = $&fwv
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = 4*$b2 + 2*$b1 + $b0
      set k = $&code
      alter vb0 dc = $b0 * $vh
      alter vb1 dc = $b1 * $vh
      alter vb2 dc = $b2 * $vh
      alter vs1 ac = 2
      alter vs2 ac = 0
      ac lin 26 1.21e9 1.25e9
      set pf = $curplot
      ac dec 50 0.1e9 $fw
      set wf = $curplot
      ac lin 141 0.9e9 1.6e9
      set mf = $curplot
      alter vs1 ac = 0
      alter vs2 ac = 2
      ac lin 26 1.21e9 1.25e9
      set pr = $curplot
      ac dec 50 0.1e9 $fw
      set wr = $curplot
      ac lin 141 0.9e9 1.6e9
      set mr = $curplot
      wrdata sp_band_{$k}.dat {$pf}.v(p1) {$pf}.v(p2) {$pr}.v(p1) {$pr}.v(p2)
      wrdata sp_wide_{$k}.dat {$wf}.v(p1) {$wf}.v(p2) {$wr}.v(p1) {$wr}.v(p2)
      wrdata sp_mid_{$k}.dat {$mf}.v(p1) {$mf}.v(p2) {$mr}.v(p1) {$mr}.v(p2)
      destroy $pf $wf $pr $wr $mf $mr
    end
  end
end
.endc
.end
