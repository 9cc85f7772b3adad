* core_gm: funl_core alone, its transconductance from G to the drain current at f0, at its bias point
* Run by signoff (signoff/funl_core.toml), which supplies the kit models, the corner ({vdd}, temperature) and the
* cell (extracted from build/layout/funl_core.gds, or its schematic with --schematic).
* Bias: D held at the corner's VDD, S, VSSI and VSS at 0, OUT loaded by the 50 ohm port. G's DC level is stepped
* until the drain current is 5.7 mA (I_D at tt, bias code 8: the model bench), and VCAS until N1 sits at 0.40 V
* (VCAS = VGS2 + 0.40 V, M1's VDS in the cascode, as funl_bias sets it: xschem/funl_core.sch, M2's note);
* both are Newton steps on operating points.
* gm_ms = |I(D)| / |V(G)| at 1.2276 GHz with 1 V AC on G: the drain current includes what N1's capacitance
* takes from M1's and the phase at f0. Not printed (the row fails) if the bias search does not settle.
vg g 0 dc 0.6 ac 1
vd d 0 {vdd}
vc vcas 0 1.4
rout out 0 50
xdut g 0 d out vcas 0 0 funl_core
.control
set num_threads=1
set vgs = 0.6
set vcs = 1.4
repeat 30
  alter vg dc = $vgs
  alter vc dc = $vcs
  op
  let id = -i(vd)
  let dv = 0.03
  let vgn = $vgs + (5.7e-3 - id) / dv
  let vcn = $vcs + (0.40 - v(xdut.n1))
  set vgs = $&vgn
  set vcs = $&vcn
end
alter vg dc = $vgs
alter vc dc = $vcs
op
let id = -i(vd)
let vn = v(xdut.n1)
let idma = id * 1e3
let vgs2 = $vcs - vn
let ok = abs(id - 5.7e-3) lt 0.05e-3 & abs(vn - 0.40) lt 5e-3
set okv = $&ok
echo "id_ma = $&idma"
echo "vg_v = $vgs"
echo "vcas_v = $vcs"
echo "vgs2_v = $&vgs2"
ac lin 1 1.2276e9 1.2276e9
let gm = mag(i(vd)) * 1e3
let gmr = real(-i(vd)) * 1e3
if $okv
  echo "gm_ms = $&gm"
  echo "gm_real_ms = $&gmr"
end
.endc
.end
