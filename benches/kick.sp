* kick: the powered amplifier kicked with no tone, and RFOUT ringing down (review S2)
* The whole macro on the board of every bench (benches/board.spice), tank code 4, EN and ENCAL high, no tone.
* At 20 ns the supply at the board steps up 50 mV in 0.1 ns: the step rings through the VDD bondwire, the
* decoupling and the tank and every loop inside the two-port that an .ac cannot see. RFOUT's peak-to-peak is
* taken over 10 ns just after the kick and over 10 ns at the end (200 ns later, over 80 tank time constants at a
* loaded Q of 9 or less); an oscillation keeps it up or grows it. Prints kick_pp_mv (the first), late_pp_uv (the last)
* and ring_decay_db = 20 log10(late / first).
.include $ROOT/spice/funl_analog.spice
.include $ROOT/benches/board.spice

* ---- board: benches/board.spice, and here the ports' sources and the controls ----
vs1 s1 0 dc 0
rs1 s1 p1 50
vs2 s2 0 dc 0
rs2 s2 p2 50
* the supply kick: 50 mV on vkick (board.spice), in series with the supply
.param kick = 50m
* static controls through 1 kohm (EN, ENCAL high; bias trim code 8; tank code 4; the logic's outputs parked low)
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
vsample sample 0 0
vswap swap 0 0
vstrobe strobe 0 0

.save v(p2)
.control
set num_threads=1
tran 10p 232n 0 20p
meas tran e_max max v(p2) from=20n to=30n
meas tran e_min min v(p2) from=20n to=30n
meas tran l_max max v(p2) from=222n to=232n
meas tran l_min min v(p2) from=222n to=232n
let first = e_max - e_min
let last = l_max - l_min
if first le 0
  echo "kick: no ringing measured after the kick"
  quit 1
end
let pp_mv = first*1e3
let late_uv = last*1e6
let dec = 20*log10(max(last, 1e-12)/first)
echo "kick_pp_mv = $&pp_mv"
echo "late_pp_uv = $&late_uv"
echo "ring_decay_db = $&dec"
.endc
.end
