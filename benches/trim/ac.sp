* trim, ac: S21 at 1.2276 GHz at all eight tank codes, the board of the sp bench (transistors)
* A template: funl_meas.trim_bench fills ROOT and puts the corner's header and the cells in front.
.include ROOT/spice/funl_analog.spice
.include ROOT/benches/board.spice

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

.control
set num_threads=1
op
let vhi = v(vdd_b)
set vh = $&vhi
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = 4*$b2 + 2*$b1 + $b0
      set k = $&code
      alter vb0 dc = $b0 * $vh
      alter vb1 dc = $b1 * $vh
      alter vb2 dc = $b2 * $vh
      ac lin 1 1.2276e9 1.2276e9
      let s21 = db(v(p2))
      echo "s21_code{$k}_db = $&s21"
      destroy $curplot
    end
  end
end
.endc
.end
