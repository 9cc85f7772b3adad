* nf: noise figure of the Funl macro at 1.2276 GHz at its best tank code (schematic, estimated wire loads)
* The board of the sp bench. The best code is the one with the highest |S21| at f0 (.ac at all eight codes);
* then .noise at f0 from the antenna port's EMF to RFOUT. The 50 ohm source resistor and the 50 ohm load are
* noiseless (noisy=0), so inoise is the circuit's own noise referred to the EMF, at the corner's temperature;
* the post script (funl_meas.nf_post) adds the source's own 4 k T0 Rs at T0 = 290 K:
* NF = 10 log10(1 + inoise^2 / (4 k 290 K 50 ohm)). Writes nf.dat and nf_code.dat, nf4.dat (code 4) and
* nf_all0.dat .. nf_all7.dat (every code).
.include $ROOT/spice/funl_analog.spice
.include $ROOT/benches/board.spice

* ---- board: benches/board.spice, and here the ports' sources and the controls ----
vs1 s1 0 dc 0 ac 2
rs1 s1 p1 50 noisy=0
vs2 s2 0 dc 0 ac 0
rs2 s2 p2 50 noisy=0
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
set best = -1
let gbest = 0
set gb = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = 4*$b2 + 2*$b1 + $b0
      set k = $&code
      alter vb0 dc = $b0 * $vh
      alter vb1 dc = $b1 * $vh
      alter vb2 dc = $b2 * $vh
      ac lin 1 1.2276e9 1.2276e9
      let g = mag(v(p2))
      let better = g gt $gb
      if better
        set gb = $&g
        set best = $k
        set bb0 = $b0
        set bb1 = $b1
        set bb2 = $b2
      end
      destroy $curplot
    end
  end
end
if $best < 0
  echo "nf: no code chosen"
  quit 1
end
alter vb0 dc = $bb0 * $vh
alter vb1 dc = $bb1 * $vh
alter vb2 dc = $bb2 * $vh
noise v(p2) vs1 lin 1 1.2276e9 1.2276e9
wrdata nf.dat inoise_spectrum onoise_spectrum
echo $best > nf_code.dat
echo "nf_code = $best"
* before the trim: the same at the reset code TC = 4 (the datasheet's untrimmed column)
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = $vh
noise v(p2) vs1 lin 1 1.2276e9 1.2276e9
wrdata nf4.dat inoise_spectrum onoise_spectrum
* every code (the low-power mode's row takes the worst: the normal mode's stored code is one of the eight)
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = 4*$b2 + 2*$b1 + $b0
      set k = $&code
      alter vb0 dc = $b0 * $vh
      alter vb1 dc = $b1 * $vh
      alter vb2 dc = $b2 * $vh
      noise v(p2) vs1 lin 1 1.2276e9 1.2276e9
      wrdata nf_all{$k}.dat inoise_spectrum onoise_spectrum
    end
  end
end
.endc
.end
