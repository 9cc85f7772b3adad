* bias_trim: the bias trim BT[3:0] stepped over its sixteen codes, funl_bias as funl_analog instances it
* The board of the sp bench (benches/board.spice), EN high, ENCAL low (the search off: BT is static and set
* outside a search), tank code 4, LP low, no tone. An operating point at each code 0 to 15, BT's pins driven
* to VSS or VDD. Read at each code: the core's drain current (the current in Ld, which only M2's drain draws at
* DC), VG (against the VSS pin) and the macro's VDD current.
*   bt_step_min_ua   the least step of the core's current from one code to the next (a step that lowers the
*                    current is negative): the trim must rise at every code
*   bt_step_7_8_ua   the step from code 7 to code 8, where all four bits change
*   bt_lsb_ua        the mean step, (I(15) - I(0)) / 15
*   bt_weight1..3    bit k alone (codes 2, 4, 8) less code 0, over bit 0 alone (code 1) less code 0: 2, 4, 8 for
*                    a binary trim
*   bt_lo_pct, bt_hi_pct   the core's current at code 0 and at code 15 against code 8's, in percent
*   id_bt8_ma, vg_bt8_v, idd_bt8_ma   at code 8, the nominal: the core's current, VG, the macro's VDD current
.include $ROOT/spice/funl_analog.spice
.include $ROOT/benches/board.spice

* ---- board: benches/board.spice, and here the ports' terminations and the controls ----
vs1 s1 0 dc 0
rs1 s1 p1 50
vs2 s2 0 dc 0
rs2 s2 p2 50
ven en 0 {vdd}
vencal encal 0 0
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vsample sample 0 0
vswap swap 0 0
vstrobe strobe 0 0

.control
set num_threads=1
* Vectors that outlive each operating point are kept in the constants plot; each operating point is op1 (every
* plot but that one is destroyed after it is read).
setplot const
let id = vector(16)
let vgc = vector(16)
let idd = vector(16)
* the supply's value from a first operating point (the board's source node vdd_s)
op
let t_vh = v(vdd_s)
setplot const
let vh = op1.t_vh
destroy all
let k = 0
while k < 16
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8)
  alter vbt0 dc = b0 * vh
  alter vbt1 dc = b1 * vh
  alter vbt2 dc = b2 * vh
  alter vbt3 dc = b3 * vh
  op
  let t_id = i(l.xdut.lld)
  let t_vg = v(xdut.vg) - v(vss_c)
  let t_idd = -i(vsup)
  setplot const
  let id[k] = op1.t_id
  let vgc[k] = op1.t_vg
  let idd[k] = op1.t_idd
  destroy all
  let k = k + 1
end
* every code must have given an operating point with the core on
if vecmin(id) le 1e-4
  echo "bias_trim: the core drew no current at some code"
  quit 1
end
let smin = id[1] - id[0]
let j = 1
while j < 15
  let st = id[j+1] - id[j]
  if st lt smin
    let smin = st
  end
  let j = j + 1
end
let step_min_ua = smin*1e6
let step78_ua = (id[8] - id[7])*1e6
let lsb_ua = (id[15] - id[0])/15*1e6
let w1 = (id[2] - id[0])/(id[1] - id[0])
let w2 = (id[4] - id[0])/(id[1] - id[0])
let w3 = (id[8] - id[0])/(id[1] - id[0])
let lo_pct = (id[0]/id[8] - 1)*100
let hi_pct = (id[15]/id[8] - 1)*100
let id8_ma = id[8]*1e3
let vg8 = vgc[8]
let idd8_ma = idd[8]*1e3
echo "bt_step_min_ua = $&step_min_ua"
echo "bt_step_7_8_ua = $&step78_ua"
echo "bt_lsb_ua = $&lsb_ua"
echo "bt_weight1 = $&w1"
echo "bt_weight2 = $&w2"
echo "bt_weight3 = $&w3"
echo "bt_lo_pct = $&lo_pct"
echo "bt_hi_pct = $&hi_pct"
echo "id_bt8_ma = $&id8_ma"
echo "vg_bt8_v = $&vg8"
echo "idd_bt8_ma = $&idd8_ma"
.endc
.end
