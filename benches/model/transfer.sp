* model, transfer: funl_core's large-signal transfer with the drain's headroom (the model bench)
* funl_meas.model_bench puts the corner's header and the cells in front and fills RD_V (the load that the drain
* current sees at f0 at the best code, from the model's tank), ID0_V (the drain current at the bias point, from
* core.sp), and the sweep's limits VLO_V, VHI_V and step VSTEP_V about the gate bias.
* funl_bias sets VCAS (as in the macro) and VG, which the operating point copies onto G's source. D is fed through
* RD from VDD + RD ID0, so that it sits at VDD at the bias point as through Ld, and the drain's headroom bends the
* curve as the tank's swing would; S and both grounds at 0 (Ls is a short at DC); OUT into 50 ohm.
* The sweep writes the drain current against the gate's deviation from VG to transfer.dat.
vsup vdd 0 {vdd}
iref 0 iref 100u
rref iref 0 1meg
ven en 0 {vdd}
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 {vdd}
* LP: lp = 1 (the low-power mode's bias point; 0, the normal mode, unless the bench sets it)
.param lp = 0
vlp lp 0 {lp*vdd}
xb iref en bt0 bt1 bt2 bt3 vgb vcasb vbdb vdd 0 vbkb lp funl_bias
vg g 0 dc 0.9
vdr dr 0 dc {vdd + RD_V * ID0_V}
rd dr d RD_V
xc g 0 d out vcasb 0 0 funl_core
ro out 0 50

.control
set num_threads=1
op
let vgq = v(vgb)
set vgs = $&vgq
echo "vg_v = $vgs"
alter vg dc = $vgs
op
let id0 = -i(vdr)
let vd0 = v(d)
echo "id_bias_a = $&id0"
echo "vd_bias_v = $&vd0"
let lo = $vgs + VLO_V
let hi = $vgs + VHI_V
set vlo = $&lo
set vhi = $&hi
dc vg $vlo $vhi VSTEP_V
let dv = v(g) - $vgs
let idr = -i(vdr)
wrdata transfer.dat idr
let vdmin = vecmin(v(d))
echo "vd_min_v = $&vdmin"
.endc
.end
