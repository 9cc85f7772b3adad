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
* The network (the standard HBM one): 100 pF charged to pol x 2 kV, closed onto the pin at 1 ns, 1.5 kohm, and
* 5 uH of series inductance (L/R = 3.3 ns: about 7 ns from 10 to 90% into a short, inside the standard's 2 to
* 10 ns); 2 kV / 1.5 kohm = 1.33 A peak into a short, 150 ns of decay. The charged capacitor and its switch stand
* as their equal, a pol x 2 kV step in series with the 100 pF uncharged (below). The tester's stray capacitances
* are left out.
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
* as the kit's diodes of their extracted area and edge, with nothing in series: MP1's drain (PAD to
* VDD, diode_pd2nw_05v5, 21 um2, 148.4 um), MN1's drain (VSSI to PAD, diode_pw2nd_05v5, 21 um2, 148.4 um) and
* MCL's drains (VSS to VDD, diode_pw2nd_05v5, 4 x 1174.4 um2, 4 x 757.4 um), from build/extracted/*.merged.spice.
* An estimate beside the first: what the paths give if those junctions conduct as the kit's diodes.
* Runs that stop: the kit's diode_pw2nd_05v5 (php 0.2 V) steps its charge where its forward bias crosses 0.1 V
* (a one-diode deck of 13.25 um2 driven from 0.09 to 0.11 V in 100 ns: the current jumps from -4.2 nA to
* +-12.4 uA, alternating, at 0.1 V; diode_pd2nw_05v5 driven across 0.37 V shows no step). Where a floating net
* drifts slowly across it (VSSI against VSS in pair 2 with a negative strike, funl_esd's DN; RFIN against VSSI
* in pair 1 with jdiode = 1) ngspice's step collapses and the run gives no figure.
.include $ROOT/spice/funl_analog.spice

* pair and pol have no default here: a run without both --at fails on the undefined parameter.
* the pins' selection: 1 mohm when selected, 1 Gohm when left floating
.param ron_sel = 1m
.param roff_sel = 1g
.param w0 = 7.7133e9

xdut vdd_c vss_c vssi_c rfin rfout det iref en encal bt0 bt1 bt2 bt3 b0 b1 b2 sample swap strobe cmp lp funl_analog

* ---- the reference: the macro's VSS pin is the deck's node 0 ----
* Nothing outside the macro has capacitance to ground, so where node 0 sits moves no current; it sets where
* ngspice's relative tolerances fall (0.1% of each node's voltage). With node 0 on the tester's ground, the
* unpowered VDD-VSS domain sat near 1 V in pairs 2 and 3, its tolerance of about 1 mV swamped the few mV across
* funl_decap, and ngspice stepped in femtoseconds (pair 3 at tt, in scratch runs: 1 us of transient unfinished
* after 15 minutes, 850 ns after 5; with VSS as node 0, 850 ns in 4.9 s with the same peaks).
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
* is one series circuit and each bond sits in it where ngspice steps it best: the struck pin's after the 100 pF,
* the ground pin's on the capacitor's return. The macro carries the same current and the pins' differences are
* read across it. (With the bonds at the pins, the macro hung on the ground pin's coil alone and a coil met the
* network's 5 uH at a node with no capacitance: ngspice stopped on a time step too small.)
.param nb_hit = {pair == 3 ? 4 : 1}
.param nb_gnd = {pair == 1 ? 4 : 3}
lbg  hret hret_m {1n/nb_gnd}
rbg  hret_m tgnd {w0*1n/30/nb_gnd}
* 100 pF charged to pol x 2 kV and closed onto the rest at 1 ns, stood in for by its equal: a pol x 2 kV step
* (0.1 ns edge at 1 ns, well inside the 5 uH's 3.3 ns) in series with the 100 pF uncharged. The operating point
* is then the unpowered macro at 0 V, with no switch and no initial condition.
vhbm hbmv hret pwl(0 0 1n 0 1.1n {2000 * pol})
chbm hbmv hbms 100p
lbh  hbms hbmb {1n/nb_hit}
rbh  hbmb hbmr {w0*1n/30/nb_hit}
rhbm hbmr hbml 1.5k
lhbm hbml hbmi 5u
* vis: the strike current, positive into the struck pin
vis hbmi hbm 0

* ---- jdiode: the strike's forward junctions as the kit's diodes (see the header) ----
* m = jdiode: with 0 ngspice leaves each out (gmin alone). Not shrunk instead: with no series resistance a diode
* of 1e-6 um2 and 1e-6 um of edge still carried most of 1.24 A at 1.75 V forward (pair 2, +2 kV). Not behind
* 1 Mohm: the node between drifted across the diodes' 0.1 V step (below) and stopped negative strikes. ngspice's
* .if would drop them, but it broke the kit's own parameters.
.param jdiode = 0
xjp  rfin   vdd_c sky130_fd_pr__diode_pd2nw_05v5 area=21 perim=148.4 rs_int=0 m={jdiode}
xjn  vssi_c rfin  sky130_fd_pr__diode_pw2nd_05v5 area=21 perim=148.4 rs_int=0 m={jdiode}
xjc  vss_c  vdd_c sky130_fd_pr__diode_pw2nd_05v5 area=4697.6 perim=3029.8 rs_int=0 m={jdiode}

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
rop_lp     lp     vss_c 1meg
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
vjd jd_n 0 {jdiode}

.save v(vdd_c) v(vss_c) v(vssi_c) v(rfin) i(vis) v(pair_n) v(pol_n) v(jd_n)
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
let jd = v(jd_n)[0]
if (jd ne 0) & (jd ne 1)
  echo "hbm_strike: jdiode must be 0 or 1 (it is the diodes' m)"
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
