* clamp: funl_clamp with funl_decap behind the 1 nH VDD bondwire (reviews C2, C5)
* Run by signoff on signoff/funl.toml (bench clamp), which supplies the kit's models, the corner and the cells
* (funl_clamp as its extraction once drawn). Three circuits side by side, each the clamp and funl_decap on one VDD
* node fed through the VDD bondwire of benches/board.spice (1 nH, Q 30 at f0: 0.257 ohm); the clamp's own current
* is read in a 0 V source in series with its VDD pin, apart from funl_decap's.
*   step   a 2 ns step of 2 V at the board (10 ns to 12 ns): MCL must stay on for 500 ns or more (review C5), then
*          let go without ringing. on_ns: how long GCL stays above half of VDD after the step. step_end_ua:
*          the clamp's current 4 us after the step (its magnitude, as for every current read at one instant). step_vdd_max_v: VDD's peak from 100 ns on (a clamp that lets
*          go at once rings VDD through the bond against funl_decap and retriggers; 2 V is the supply).
*   ramp   a 10 us power-up ramp to 1.98 V at the board (from 1 us to 11 us), held to 40 us: the clamp must not
*          fire. ramp_pk_ua: the clamp's peak current; ramp_after_ua: its largest current from 5 us after the ramp
*          (16 us) to 40 us; leak_ua: its current at 40 us, 29 us after the ramp, at 1.98 V (the leakage, taken
*          from a transient: a failed operating point in ngspice silently becomes a transient one).
*   strike the standard HBM network (100 pF at 2 kV, 1.5 kohm, 5 uH: about 7 ns of rise into a short) closed at
*          20 us onto the board side of the VDD bond, with the supply on (ramped to {vdd} from 1 us to 11 us)
*          through a second 1 nH bond (the supply's own pin) and VSS at the board's ground: the clamp must end
*          off. strike_vdd_max_v: VDD's peak; strike_ipk_a: the strike's peak current; strike_end_ua: the clamp's
*          current 4 us after the strike. The models are outside their range at the
*          strike's current: its figures are estimates.
.param rbond = {7.7133e9 * 1n / 30}

* ---- step ----
vst st_s 0 pwl(0 0 10n 0 12n 2)
lst st_s st_m 1n
rst st_m vdd1 {rbond}
vp1 vdd1 vcl1 0
xcl1 vcl1 0 funl_clamp
xdc1 vdd1 0 funl_decap

* ---- ramp ----
vrp rp_s 0 pwl(0 0 1u 0 11u 1.98)
lrp rp_s rp_m 1n
rrp rp_m vdd2 {rbond}
vp2 vdd2 vcl2 0
xcl2 vcl2 0 funl_clamp
xdc2 vdd2 0 funl_decap

* ---- strike on the powered clamp ----
vsu su_s 0 pwl(0 0 1u 0 11u {vdd})
lsu su_s su_m 1n
rsu su_m vdd3 {rbond}
chbm hv 0 100p ic=2000
shbm hv hs hctl 0 swhbm
.model swhbm sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
vhctl hctl 0 pwl(0 0 20u 0 20.0001u 1)
rhbm hs hr 1.5k
lhbm hr hp 5u
lpin hp pin_m 1n
rpin pin_m vdd3 {rbond}
vp3 vdd3 vcl3 0
xcl3 vcl3 0 funl_clamp
xdc3 vdd3 0 funl_decap

.save v(vdd1) v(xcl1.gcl) i(vp1) v(vdd2) i(vp2) v(vdd3) i(vp3) i(lhbm)
.control
set num_threads=1
* the strike's capacitor starts charged (uic); every other node starts at 0 V with its source
tran 1n 40u uic
let icl1 = i(vp1)
let icl2 = i(vp2)
let icl3 = i(vp3)
* the time GCL spends above half of VDD in the 4 us from the step (an integral, so that a clamp that never lets
* go still gives a figure: the rows on its end current then fail, not the run)
let gon1 = v(xcl1.gcl) gt (v(vdd1) / 2)
meas tran t_on integ gon1 from=10n to=4.01u
let on_ns = t_on * 1e9
echo "on_ns = $&on_ns"
meas tran i_step_end find icl1 at=4.01u
let step_end_ua = abs(i_step_end) * 1e6
echo "step_end_ua = $&step_end_ua"
meas tran step_vdd_max_v max v(vdd1) from=100n to=4u
meas tran i_ramp_pk max icl2 from=0 to=40u
let ramp_pk_ua = i_ramp_pk * 1e6
echo "ramp_pk_ua = $&ramp_pk_ua"
meas tran i_ramp_after max icl2 from=16u to=40u
let ramp_after_ua = i_ramp_after * 1e6
echo "ramp_after_ua = $&ramp_after_ua"
meas tran i_leak find icl2 at=40u
let leak_ua = abs(i_leak) * 1e6
echo "leak_ua = $&leak_ua"
meas tran strike_vdd_max_v max v(vdd3) from=20u to=21u
meas tran strike_ipk_a max i(lhbm) from=20u to=21u
meas tran i_strike_end find icl3 at=24u
let strike_end_ua = abs(i_strike_end) * 1e6
echo "strike_end_ua = $&strike_end_ua"
.endc
.end
