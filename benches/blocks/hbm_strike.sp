* hbm_strike: a human-body-model strike into one pin of the whole Funl macro against one ground pin (review C2)
* Run by `make record-hbm` (mk/esdrecords.mk) through the bench hbm_strike of benches/records/records.toml:
* `signoff sim benches/records/records.toml hbm_strike --corner C --at pair=P --at pol=S`, one strike a run.
*   pair 1: VDD struck, VSS grounded; VSSI and RFIN floating.
*   pair 2: RFIN struck, VSSI grounded; VDD and VSS floating.
*   pair 3: VSS struck, VSSI grounded; VDD and RFIN floating.
*   pol +1 or -1: the sign of the charge on the network's capacitor (a positive strike drives current into the
*   struck pin).
* The macro is unpowered and instantiated whole (funl_analog, every pin); the signal pins with nothing driving
* them (RFOUT DET IREF EN ENCAL BT0..BT3 B0..B2 SAMPLE SWAP STROBE CMP) are open but for 1 Mohm each to the
* macro's own VSS pin, so that ngspice has a DC path. 1 Mohm, not more: with 1 Gohm the inputs rode up with VDD
* on their gates' capacitance and crossed the buffers' thresholds hundreds of ns later, so slowly that ngspice
* stepped in femtoseconds (a run took over 20 minutes); at 1 Mohm they settle to VSS within about 10 ns and
* draw a few uA against the strike's 1.33 A. A floating supply pin reaches the rest only through the macro's own
* devices (and 1 Gohm to the network and to ground, a few nA at these voltages).
* The network (the standard HBM one): 100 pF charged to pol x 2 kV (an initial condition), a switch that closes
* at 1 ns, 1.5 kohm, and 5 uH of series inductance (L/R = 3.3 ns: about 7 ns from 10 to 90% into a short,
* inside the standard's 2 to 10 ns); 2 kV / 1.5 kohm = 1.33 A peak into a short, 150 ns of decay. The tester's
* stray capacitances are left out.
* The struck pin's and the ground pin's bondwires are those of benches/board.spice (below, in the loop).
* Prints, all in V at the macro's side of the bonds and in A: istrike_peak_a (the strike current's peak, signed
* as the strike), and the largest and least of each difference (_max_v, _min_v) over the run: pair 1 vdd_vss;
* pair 2 rfin_vssi, and vdd_vss and vss_vssi on the way; pair 3 vss_vssi.
* The kit's BSIM and diode models are outside their range at these currents (no snapback, no series resistance
* in the kit's diode model, no heating): every figure is an estimate.
* jdiode (0 by default; --at jdiode=1): the kit's nfet_01v8 and pfet_01v8 put every drain and source junction
* behind a body network of 50 ohm resistors (rbodymod 1, rbdb = rbsb = rbpb = 50 ohm a device, whatever its
* size), so a junction of a 140 um clamp conducts an ampere through about 30 ohm (a DC sweep of funl_esd: PAD at
* 34 V with 1.2 A into it, VDD at 0). With jdiode = 1 the three junctions that a strike forward-biases also stand
* as the kit's diodes of their extracted area and edge, each through 1 mohm (else 1 Mohm: microamperes): MP1's drain (PAD to
* VDD, diode_pd2nw_05v5, 21 um2, 148.4 um), MN1's drain (VSSI to PAD, diode_pw2nd_05v5, 21 um2, 148.4 um) and
* MCL's drains (VSS to VDD, diode_pw2nd_05v5, 4 x 1174.4 um2, 4 x 757.4 um), from build/extracted/*.merged.spice.
* An estimate beside the first: what the paths give if those junctions conduct as the kit's diodes.
.include $ROOT/spice/funl_analog.spice

* pair and pol have no default here: a run without both --at fails on the undefined parameter.
* the pins' selection: 1 mohm when selected, 1 Gohm when left floating
.param ron_sel = 1m
.param roff_sel = 1g
.param w0 = 7.7133e9

xdut vdd_c vss_c vssi_c rfin rfout det iref en encal bt0 bt1 bt2 bt3 b0 b1 b2 sample swap strobe cmp funl_analog

* ---- the reference: the macro's VSS pin is the deck's node 0 ----
* Nothing outside the macro has capacitance to ground, so where node 0 sits moves no current; it sets where
* ngspice's relative tolerances fall (0.1% of each node's voltage). With node 0 on the tester's ground, the
* unpowered VDD-VSS domain sat near 1 V in pairs 2 and 3, its tolerance of about 1 mV swamped the few mV across
* funl_decap, and ngspice stepped in femtoseconds (pair 3 at tt, in scratch runs: 1 us of transient unfinished
* after 15 minutes, 850 ns after 5; with VSS as node 0, 850 ns in 4.9 s with the same peaks). On the drawn leaves
* (doc/records/hbm.md) pair 3 still stops near 1.1 ns, just after the switch closes (on vref's branch, or
* once on the clamp's GCL), at tt and ss_hot.
vref vss_c 0 0

* ---- the pin pair: the struck pin to the network (hbm), the ground pin to the tester's ground (tgnd), each
* through 1 mohm when selected and 1 Gohm when not ----
rhit_vdd  vdd_c  hbm {pair == 1 ? ron_sel : roff_sel}
rhit_rfin rfin   hbm {pair == 2 ? ron_sel : roff_sel}
rhit_vss  vss_c  hbm {pair == 3 ? ron_sel : roff_sel}
rhit_vssi vssi_c hbm {roff_sel}
rgnd_vdd  vdd_c  tgnd {roff_sel}
rgnd_rfin rfin   tgnd {roff_sel}
rgnd_vss  vss_c  tgnd {pair == 1 ? ron_sel : roff_sel}
rgnd_vssi vssi_c tgnd {pair == 1 ? roff_sel : ron_sel}

* ---- the HBM network and the two bondwires, one series loop ----
* The bondwires of the struck and the ground pin are those of benches/board.spice: 1 nH at Q 30 (at f0) a wire,
* VSS 4 in parallel, VSSI 3, VDD and RFIN one. Nothing outside the macro has capacitance to ground, so the loop
* is one series circuit and each bond sits in it where ngspice steps it best: the struck pin's after the switch,
* the ground pin's on the capacitor's return. The macro carries the same current and the pins' differences are
* read across it. (With the bonds at the pins, the macro hung on the ground pin's coil alone and a coil met the
* network's 5 uH at a node with no capacitance: ngspice stopped on a time step too small.)
.param nb_hit = {pair == 3 ? 4 : 1}
.param nb_gnd = {pair == 1 ? 4 : 3}
* chbm: 100 pF at pol x 2 kV (.ic holds it through the operating point, where the switch is open)
chbm hbmc hret 100p
.ic v(hbmc) = {2000 * pol}
lbg  hret hret_m {1n/nb_gnd}
rbg  hret_m tgnd {w0*1n/30/nb_gnd}
* the switch: closes at 1 ns (1e12 ohm open, 10 mohm closed)
vsw swc 0 pwl(0 0 1n 0 1.01n 1)
shbm hbmc hbms swc 0 hbmsw
.model hbmsw sw vt=0.5 vh=0.1 ron=10m roff=1e12
lbh  hbms hbmb {1n/nb_hit}
rbh  hbmb hbmr {w0*1n/30/nb_hit}
rhbm hbmr hbml 1.5k
lhbm hbml hbmi 5u
* vis: the strike current, positive into the struck pin
vis hbmi hbm 0

* ---- jdiode: the strike's forward junctions as the kit's diodes (see the header) ----
.param jdiode = 0
rjp  rfin   jp_a {jdiode > 0.5 ? ron_sel : 1meg}
xjp  jp_a   vdd_c sky130_fd_pr__diode_pd2nw_05v5 area=21 perim=148.4
rjn  vssi_c jn_a {jdiode > 0.5 ? ron_sel : 1meg}
xjn  jn_a   rfin  sky130_fd_pr__diode_pw2nd_05v5 area=21 perim=148.4
rjc  vss_c  jc_a {jdiode > 0.5 ? ron_sel : 1meg}
xjc  jc_a   vdd_c sky130_fd_pr__diode_pw2nd_05v5 area=4697.6 perim=3029.8

* ---- the signal pins: open but for 1 Mohm to the macro's VSS ----
rop_rfout  rfout  vss_c 1meg
rop_det    det    vss_c 1meg
rop_iref   iref   vss_c 1meg
rop_en     en     vss_c 1meg
rop_encal  encal  vss_c 1meg
rop_bt0    bt0    vss_c 1meg
rop_bt1    bt1    vss_c 1meg
rop_bt2    bt2    vss_c 1meg
rop_bt3    bt3    vss_c 1meg
rop_b0     b0     vss_c 1meg
rop_b1     b1     vss_c 1meg
rop_b2     b2     vss_c 1meg
rop_sample sample vss_c 1meg
rop_swap   swap   vss_c 1meg
rop_strobe strobe vss_c 1meg
rop_cmp    cmp    vss_c 1meg

* the parameters as nodes, for the control section
vpair pair_n 0 {pair}
vpol pol_n 0 {pol}

.save v(vdd_c) v(vss_c) v(vssi_c) v(rfin) i(vis) v(pair_n) v(pol_n)
.control
set num_threads=1
* 600 ns: four of the strike's 150 ns decays, past every peak; later, as the last junctions let go, ngspice's
* step can collapse (pair 3: 700 ns took 18 s, 850 ns minutes)
tran 0.1n 600n 0 0.5n
let pr = floor(v(pair_n)[0] + 0.5)
let sg = floor(v(pol_n)[0] + 0.5)
let tend = time[length(time) - 1]
if tend lt 0.599u
  echo "hbm_strike: the transient stopped at $&tend s"
  quit 1
end
if (pr ne 1) & (pr ne 2) & (pr ne 3)
  echo "hbm_strike: pair must be 1, 2 or 3"
  quit 1
end
if (sg ne 1) & (sg ne -1)
  echo "hbm_strike: pol must be 1 or -1"
  quit 1
end
let ist = sg * vecmax(sg * i(vis))
echo "istrike_peak_a = $&ist"
let d_vdd_vss = v(vdd_c) - v(vss_c)
let d_rfin_vssi = v(rfin) - v(vssi_c)
let d_vss_vssi = v(vss_c) - v(vssi_c)
let a1 = vecmax(d_vdd_vss)
let a2 = vecmin(d_vdd_vss)
let b1 = vecmax(d_rfin_vssi)
let b2 = vecmin(d_rfin_vssi)
let c1 = vecmax(d_vss_vssi)
let c2 = vecmin(d_vss_vssi)
if pr eq 2
  echo "rfin_vssi_max_v = $&b1"
  echo "rfin_vssi_min_v = $&b2"
end
if pr le 2
  echo "vdd_vss_max_v = $&a1"
  echo "vdd_vss_min_v = $&a2"
end
if pr ge 2
  echo "vss_vssi_max_v = $&c1"
  echo "vss_vssi_min_v = $&c2"
end
.endc
.end
