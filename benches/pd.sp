* pd: the Funl macro powered down (EN low, ENCAL low): its supply current and its isolation (review C1's plan,
* "Power-down and low-power modes")
* The board of the sp bench (benches/board.spice), IREF still driven (its 100 uA goes to VSS through funl_bias's
* MOF0 when EN is low, not from VDD), bias trim code 8, tank code 4, the logic's other outputs parked low, no tone.
* 1. A transient: EN high at the operating point, EN falls at 100 ns; the VDD current (from the board's supply,
*    through the 1 nH bond, funl_decap and funl_clamp included) averaged from 5 to 6 us, after VG has discharged
*    through RB (60 kohm) and the board's 25 pF DC block (1.5 us) more than three times over:
*    idd_pd_ua, and idd_on_ma before EN falls (averaged from 50 to 100 ns), to show that it was on.
* 2. .ac with EN low at its operating point: S21 (2 V EMF behind 50 ohm at port 1, so S21 is
*    v(p2)) from 1.21 to 1.25 GHz at each of the eight tank codes; s21_pd_db is the largest over band and codes.
*    EN's DC value is set to 0 first, so the .ac's operating point is the powered-down one.
.include $ROOT/spice/funl_analog.spice
.include $ROOT/benches/board.spice

* ---- board: benches/board.spice, and here the ports' sources and the controls ----
vs1 s1 0 dc 0 ac 2
rs1 s1 p1 50
vs2 s2 0 dc 0 ac 0
rs2 s2 p2 50
* EN through 1 kohm: high at the transient's operating point (ngspice takes a source's DC value there), low from
* 100 ns; set to 0 for the .ac
ven ven_s 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 100.2n 0)
ren ven_s en 1k
vencal encal 0 0
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vsample sample 0 0
vswap swap 0 0
vstrobe strobe 0 0

.save v(vdd_b) i(vsup) v(xdut.vg) v(p2)
.control
set num_threads=1
* ---- 1: the supply current before and after EN falls ----
tran 1n 6u 0 20n
let isup = -i(vsup)
meas tran ion avg isup from=50n to=100n
meas tran ipd avg isup from=5u to=6u
meas tran vg_end find v(xdut.vg) at=6u
if ion le 1e-3
  echo "pd: the macro drew no current with EN high"
  quit 1
end
let ion_ma = ion*1e3
let ipd_ua = ipd*1e6
echo "idd_on_ma = $&ion_ma"
echo "idd_pd_ua = $&ipd_ua"
echo "vg_pd_v = $&vg_end"
* ---- 2: S21 with EN low, every tank code ----
let vhi = v(vdd_b)[0]
set vh = $&vhi
alter ven dc = 0
set s21m = -1000
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alter vb0 dc = $b0 * $vh
      alter vb1 dc = $b1 * $vh
      alter vb2 dc = $b2 * $vh
      ac lin 26 1.21e9 1.25e9
      let g = vecmax(db(v(p2)))
      if g gt $s21m
        set s21m = $&g
      end
      destroy $curplot
    end
  end
end
if $s21m lt -999
  echo "pd: no S21 was measured"
  quit 1
end
echo "s21_pd_db = $s21m"
.endc
.end
