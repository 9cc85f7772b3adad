* bank_off: the peak voltages across funl_bank's off switches with the -30 dBm trim tone in (review T2)
* The whole macro on the board of every bench (benches/board.spice), drawn leaves extracted; EN high, ENCAL low
* (the operating state after the trim: detector, sample and comparator off), bias trim code 8. The tone at f0,
* EMF peak sqrt(8 R P) behind 50 ohm (P = pin dBm available, -30 as the search's), starts at 0 as in
* benches/records/p1db_tran.sp. One transient a tank code, codes 0 to 6 (code 7 has no switch off), so every
* switch is seen in every code that turns it off. The window is 60 to 100 ns, 49 periods: the input loop's Q of
* about 3 and the tank's loaded Q of 7.5 to 9 settle in under 10 ns, and each off drain starts at its divider's
* value from the operating point. The transient runs 1 ns past the window.
* A switch's source and body are one net in funl_bank, VSS (its own substrate ring, tied in metal): its
* drain-to-source and drain-to-body voltages are one figure, X - VSS, taken against the macro's own VSS
* (vss_c, inside the ground bondwires, which bounce with the RF current). The gate is its buffer's output,
* low while the bit is off.
* Prints, worst over the codes in which each switch is off:
*   vds_max_x0, vds_max_x1, vds_max_x2  the peak drain-to-source (= drain-to-body) of each switch (V)
*   off_vds_max   the largest of them (the row); off_vds_code the code where it is
*   off_vdg_max   the peak drain-to-gate over the off switches (V)
*   off_vd_min    the lowest drain-to-body over the off switches (V): the drain junction conducts below about -0.5 V
*   d_pk_max      the peak of D's swing about its mean over the codes (V), for the ratio X follows
* and nothing of these when a node is missing or a transient stops short of the window.
.include $ROOT/spice/funl_analog.spice
.include $ROOT/benches/board.spice

.param pin = -30
.param pdbm = {pin}
.param vemf = {sqrt(8 * 50 * 1e-3 * pwr(10, pdbm / 10))}
vs1 s1 0 dc 0 sin(0 {vemf} 1.2276e9)
rs1 s1 p1 50
vs2 s2 0 dc 0
rs2 s2 p2 50
* static controls through 1 kohm (EN high, ENCAL low; bias trim code 8); the tank code on the logic's pins,
* set by the loop below
ven ven_s 0 {vdd}
ren ven_s en 1k
vencal encal 0 0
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

.save v(vss_c) v(vdd_s) v(xdut.d) v(xdut.xbank.x0) v(xdut.xbank.x1) v(xdut.xbank.x2) v(xdut.b0a) v(xdut.b1a)
+ v(xdut.b2a)
.control
set num_threads=1
op
let vh = v(vdd_s)
set vh = $&vh
set t0 = 60e-9
set t1 = 100e-9
* worst so far, in control variables (a vector lives only in its own analysis's plot), from sentinels that a
* figure never measured keeps; ok falls to 0 on a transient that stops short of the window or a figure not
* measured, and then no figure is printed (a failed let leaves its vector undefined, and an if on it is false)
set ok = 1
set wx0 = -1e9
set wx1 = -1e9
set wx2 = -1e9
set wall = -1e9
set wcode = -1
set wvdg = -1e9
set wmin = 1e9
set dpk = -1e9
foreach k 0 1 2 3 4 5 6
  let kb = $k
  let bit0 = kb - 2 * floor(kb / 2)
  let bit1 = floor(kb / 2) - 2 * floor(kb / 4)
  let bit2 = floor(kb / 4)
  set bit0 = $&bit0
  set bit1 = $&bit1
  set bit2 = $&bit2
  alter vb0 dc = $bit0 * $vh
  alter vb1 dc = $bit1 * $vh
  alter vb2 dc = $bit2 * $vh
  tran 20p 101n 0 20p
  set ran = 0
  let tend = vecmax(time)
  if tend ge $t1
    set ran = 1
  end
  if $ran eq 0
    echo "bank_off: the transient at code $k stopped short of the window"
    set ok = 0
  end
  * the window as a mask: 1 inside, 0 outside; peaks over it from the raw samples
  let w = (time ge $t0) * (time le $t1)
  let dd = v(xdut.d) - v(vss_c)
  let dmean = mean(dd * w) / mean(w)
  let dp = vecmax((dd - dmean) * w)
  if dp gt $dpk
    set dpk = $&dp
  end
  foreach j 0 1 2
    * ngspice has no indirect variable names: this switch's bit and worst by hand
    if $j eq 0
      set bj = $bit0
      set wj = $wx0
    end
    if $j eq 1
      set bj = $bit1
      set wj = $wx1
    end
    if $j eq 2
      set bj = $bit2
      set wj = $wx2
    end
    if $bj eq 0
      unlet vx vg xmax xmin gmax
      let vx = v(xdut.xbank.x{$j}) - v(vss_c)
      let vg = v(xdut.xbank.x{$j}) - v(xdut.b{$j}a)
      let xmax = vecmax(vx * w - 100 * (1 - w))
      let xmin = vecmin(vx * w + 100 * (1 - w))
      let gmax = vecmax(vg * w - 100 * (1 - w))
      echo "code $k, switch $j off: drain-source peak $&xmax V, lowest $&xmin V; drain-gate peak $&gmax V"
      set seen = 0
      if xmax gt -1e8
        set seen = 1
      end
      if $seen eq 0
        echo "bank_off: switch $j at code $k not measured"
        set ok = 0
      end
      if xmax gt $wj
        set wj = $&xmax
      end
      if xmax gt $wall
        set wall = $&xmax
        set wcode = $k
      end
      if gmax gt $wvdg
        set wvdg = $&gmax
      end
      if xmin lt $wmin
        set wmin = $&xmin
      end
      if $j eq 0
        set wx0 = $wj
      end
      if $j eq 1
        set wx1 = $wj
      end
      if $j eq 2
        set wx2 = $wj
      end
    end
  end
  destroy
end
* each switch is off at code 0, so each must have a figure
if $wx0 lt -1e8
  set ok = 0
end
if $wx1 lt -1e8
  set ok = 0
end
if $wx2 lt -1e8
  set ok = 0
end
if $wvdg lt -1e8
  set ok = 0
end
if $wmin gt 1e8
  set ok = 0
end
if $dpk lt -1e8
  set ok = 0
end
if $ok eq 1
  echo "vds_max_x0 = $wx0"
  echo "vds_max_x1 = $wx1"
  echo "vds_max_x2 = $wx2"
  echo "off_vds_max = $wall"
  echo "off_vds_code = $wcode"
  echo "off_vdg_max = $wvdg"
  echo "off_vd_min = $wmin"
  echo "d_pk_max = $dpk"
else
  echo "bank_off: a node was not found or a transient failed: no figures"
end
.endc
.end
