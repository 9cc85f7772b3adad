* model, core: the blocks' small-signal parameters at the bias point at 1.2276 GHz (the model bench)
* funl_meas.model_bench puts the corner's header and the cells in front and fills the words in capitals with
* the element values of spice/funl_analog.spice (Ls, RG, Ld and its strap) and benches/board.spice (bondwires),
* copied as written there. {vdd} and the temperature are the corner's.
* Bias: a funl_bias for each core (IREF 100 uA behind 1 Mohm, BT = 8, EN high) drives its VCAS as in the macro;
* its VG is copied by the operating point onto the source that holds G (RB carries no DC current in the macro).
* Each AC test drives one source with 1 V and reads currents; the other sources hold their nodes at AC ground.
* 1. xc, S grounded, D held at VDD (Ld carries the drain current at no drop), OUT at 0 (the port), funl_det on
*    OUT with RFOUT's 20 fF route estimate:
*    G driven: gm = |I(D)| (the drain current: what N1 takes included); Y_G: cgg, and r_g = Re(1/Y_G), the
*      gate's series loss, the 1/(kappa gm) of (8);
*    S driven: the gate current is -jw (Cgs + MCX) V_S: cgs;
*    D driven: Y_D = gd + jw (C1 + C_D): the cascode's output conductance, C1 from the current into OUT, C_D;
*    OUT driven: Y_OUT = g2 + jw (C1 + C2 + C_OUT): C2 with OUT's own load (the detector, the route).
* 2. In place (xc3, xe3): the input as in the macro, PAD - RG - G, S - Ls - VSSI, VSSI and VSS to ground through
*    their bondwires, funl_esd between PAD and both grounds. PAD driven: funl_esd's admittance in place
*    (Cp and Gp: the pad current less the gate's) and the gate's impedance Z_G = V_G / I_G, from which the bench
*    takes the degeneration that the gate sees (the on-chip coil, the bondwires and the ground bounce through
*    funl_esd's ground snubber and the bulk), by (8) inverted.
* 3. The drain coil in place: Ld with its loss, the strap and funl_decap at its return, the VDD bondwire to the
*    supply: Z = V_D / I_D at f0 gives the coil's inductance and series loss at the corner's temperature.
* 4. The drain node in place, every code: D driven, the core's input as in the macro (the antenna's 50 ohm
*    source behind the DC block, the gate coil and RFIN's bondwire, funl_esd, RB from VG, RG), S on Ls, the
*    grounds bonded as in 2.; with Ld, its strap and funl_decap (on the bonded VSS) and the VDD bondwire, funl_bank (its gates static
*    through 1 kohm), OUT into the 50 ohm port and funl_det: Y_D at each code at f0. The bench takes from them
*    the fixed admittance at D (code 0, less Ld and the divider), the bank's step at each code, and VSS's
*    bounce against D (V_VSS / V_D) at each code: C2 returns to VSS, so the bank's and the decap's currents
*    in VSS's bondwires reach OUT (about 0.9 dB from code 0 to code 7 at ss_hot). The input's termination
*    matters here: D's swing reaches the gate through the cascode and M1's Cgd, and the gate's current returns
*    to D through gm (with G held, the tank's centre read about half a code low against the transistors).
* 5. .noise: a copy of the core (xc2) at the same bias, D fed through a noiseless 0.1 ohm sense: M1's and M2's
*    drain noise current at f0 (A^2/Hz), G held by its source.
.param kstrap = 1
BOARD_PARAMS
vsup vdd 0 {vdd}
iref 0 iref 100u
rref iref 0 1meg
iref3 0 iref3 100u
rref3 iref3 0 1meg
ven en 0 {vdd}
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 {vdd}
* LP: lp = 1 (the low-power mode's bias point; 0, the normal mode, unless the bench sets it)
.param lp = 0
vlp lp 0 {lp*vdd}
xb iref en bt0 bt1 bt2 bt3 vgb vcasb vbdb vdd 0 vbkb lp funl_bias
xb3 iref3 en bt0 bt1 bt2 bt3 vgb3 vcasb3 vbdb3 vdd 0 vbkb lp funl_bias
* 1. the core with S grounded, the detector on OUT
vg g 0 dc 0.9 ac 0
vs s 0 dc 0 ac 0
vd d 0 dc {vdd} ac 0
vo out 0 dc 0 ac 0
xc g s d out vcasb 0 0 funl_core
xdet out vbdb encal deti det detr vdd 0 funl_det
vencal encal 0 {vdd}
cw_rfout out 0 20f
cdet det 0 2p
* 2. the input in place
vp3 pad3 0 dc 0.9 ac 0
xe3 pad3 vdd vssi3 vss3 funl_esd
rg3 pad3 g3a RG_V
vig3 g3a g3 dc 0
vd3 d3 0 dc {vdd} ac 0
xc3 g3 s3 d3 out3 vcasb3 vssi3 vss3 funl_core
ro3 out3 0 50
lls3 s3 sl3 LLS_V
rls3 sl3 vssi3 RLS_V
lbgi 0 vssi_m LBGI_V
rbgi vssi_m vssi3 RBGI_V
lbgo 0 vss_m LBGO_V
rbgo vss_m vss3 RBGO_V
* 3. the drain coil in place
vd4 d4 0 dc {vdd} ac 0
lld4 vddp4 dl4 LLD_V
rld4 dl4 d4 RLD_V
lstr4 vddp4 vdcl4 LSTR_V
rstr4 vdcl4 vdc4 RSTR_V
xdec4 vdc4 0 funl_decap
lbd4 vdd vddm4 LBD_V
rbd4 vddm4 vddp4 RBD_V
* 4. the drain node in place
iref5 0 iref5 100u
rref5 iref5 0 1meg
xb5 iref5 en bt0 bt1 bt2 bt3 vgb5 vcasb5 vbdb5 vdd 0 vbkb lp funl_bias
vd5 d5 0 dc {vdd} ac 0
rs5 0 src5 50
cdc5 src5 n5a CDC_V
llg5 n5a n5b LLG_V
rlg5 n5b n5c RLG_V
llb5 n5c n5d LLB_V
rlb5 n5d pad5 RLB_V
xrb5 vgb5 pad5 vssi5 RB_V
rg5 pad5 g5 RG_V
xe5 pad5 vddp5 vssi5 vss5 funl_esd
xc5 g5 s5 d5 out5 vcasb5 vssi5 vss5 funl_core
lls5 s5 sl5 LLS_V
rls5 sl5 vssi5 RLS_V
lbgi5 0 vssi_m5 LBGI_V
rbgi5 vssi_m5 vssi5 RBGI_V
lbgo5 0 vss_m5 LBGO_V
rbgo5 vss_m5 vss5 RBGO_V
lld5 vddp5 dl5 LLD_V
rld5 dl5 d5 RLD_V
lstr5 vddp5 vdcl5 LSTR_V
rstr5 vdcl5 vdc5 RSTR_V
xdec5 vdc5 vss5 funl_decap
lbd5 vdd vddm5 LBD_V
rbd5 vddm5 vddp5 RBD_V
xbank5 d5 b0 b1 b2 vddp5 vss5 funl_bank
vb0 b0s 0 0
rb0 b0s b0 1k
vb1 b1s 0 0
rb1 b1s b1 1k
vb2 b2s 0 0
rb2 b2s b2 1k
xdet5 out5 vbdb5 encal deti5 det5 detr5 vddp5 vss5 funl_det
cw_rfout5 out5 vss5 20f
cdet5 det5 0 2p
ro5 out5 0 50
* 5. the noise copy of the core
vg2 g2 0 dc 0.9 ac 0
vd2 dd2 0 dc {vdd}
rsn dd2 d2 0.1 noisy=0
xc2 g2 0 d2 out2 vcasb 0 0 funl_core
ro2 out2 0 50 noisy=0

.control
set num_threads=1
let w0 = 2 * pi * 1.2276e9
op
let vgq = v(vgb)
let vcq = v(vcasb)
set vgs = $&vgq
set vcs = $&vcq
alter vg dc = $vgs
alter vp3 dc = $vgs
alter vg2 dc = $vgs
op
let id = -i(vd)
let id3 = -i(vd3)
let vg3q = v(g3)
echo "vg_v = $vgs"
echo "vcas_v = $vcs"
echo "id_a = $&id"
echo "id_in_place_a = $&id3"
echo "vg_in_place_v = $&vg3q"
* 1. G driven
alter @vg[acmag] = 1
ac lin 1 1.2276e9 1.2276e9
let gm = mag(i(vd))
let yg = -i(vg)
let cgg = imag(yg) / w0
let rg = real(1 / yg)
echo "gm_s = $&gm"
echo "cgg_f = $&cgg"
echo "r_g_ohm = $&rg"
destroy
alter @vg[acmag] = 0
* S driven
alter @vs[acmag] = 1
ac lin 1 1.2276e9 1.2276e9
let cgs = imag(i(vg)) / w0
echo "cgs_f = $&cgs"
destroy
alter @vs[acmag] = 0
* D driven
alter @vd[acmag] = 1
ac lin 1 1.2276e9 1.2276e9
let yd = -i(vd)
let gd = real(yd)
let c1 = imag(i(vo)) / w0
let cd = imag(yd) / w0 - c1
echo "gd_s = $&gd"
echo "c1_f = $&c1"
echo "cd_f = $&cd"
set c1v = $&c1
destroy
alter @vd[acmag] = 0
* OUT driven
alter @vo[acmag] = 1
ac lin 1 1.2276e9 1.2276e9
let yo = -i(vo)
let gout = real(yo)
let cout = imag(yo) / w0 - $c1v
echo "g2_s = $&gout"
echo "c2_f = $&cout"
destroy
alter @vo[acmag] = 0
* 2. PAD driven, in place
alter @vp3[acmag] = 1
ac lin 1 1.2276e9 1.2276e9
let ipad = -i(vp3)
let ig = i(vig3)
let yp = (ipad - ig) / v(pad3)
let cp = imag(yp) / w0
let gp = real(yp)
let zg = v(g3) / ig
let zgr = real(zg)
let zgi = imag(zg)
let gmp = mag(i(vd3) / v(g3))
echo "cp_f = $&cp"
echo "gp_s = $&gp"
echo "zg_re_ohm = $&zgr"
echo "zg_im_ohm = $&zgi"
echo "gm_in_place_s = $&gmp"
destroy
alter @vp3[acmag] = 0
* 3. the drain coil
alter @vd4[acmag] = 1
ac lin 1 1.2276e9 1.2276e9
let zl = -1 / i(vd4)
let ldh = imag(zl) / w0
let rld = real(zl)
echo "ld_h = $&ldh"
echo "rld_ohm = $&rld"
destroy
alter @vd4[acmag] = 0
* 4. the drain node at each code
let vhi = v(vdd)
set vh = $&vhi
alter @vd5[acmag] = 1
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = 4*$b2 + 2*$b1 + $b0
      set k = $&code
      alter vb0 dc = $b0 * $vh
      alter vb1 dc = $b1 * $vh
      alter vb2 dc = $b2 * $vh
      ac lin 1 1.2276e9 1.2276e9
      let y = -i(vd5)
      let yre = real(y)
      let yim = imag(y)
      echo "yd_code{$k}_re_s = $&yre"
      echo "yd_code{$k}_im_s = $&yim"
      let bo = v(vss5) / v(d5)
      let bore = real(bo)
      let boim = imag(bo)
      echo "bounce_code{$k}_re = $&bore"
      echo "bounce_code{$k}_im = $&boim"
      destroy
    end
  end
end
alter @vd5[acmag] = 0
* 5. drain noise
alter @vg2[acmag] = 1
noise v(dd2, d2) vg2 lin 2 1.2276e9 1.2277e9
setplot previous
let idn = onoise_spectrum[0] * onoise_spectrum[0] / 0.01
echo "idn2_a2hz = $&idn"
.endc
.end
