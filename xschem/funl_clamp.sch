v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_clamp: RC-triggered supply clamp between VDD and VSS, at the VDD pad} -400 -620 0 0 0.6 0.6 {}
T {Ports: VDD VSS. A fast rise of VDD (a strike) holds TRG low through CT: INVA, INVB and INVC take GCL to VDD and MCL
conducts the strike from VDD to VSS. In steady state TRG sits at VDD and GCL at VSS. A positive strike on RFIN has one
path below M1's oxide limit: MP1's diode (funl_esd) into VDD, this clamp into VSS, and funl_esd's ground diodes
into VSSI (review C2), so the clamp's voltage is set from RFIN's 4.5 V aim: about 2.5 V at most at 1.33 A.
The cell's substrate ties (MCL's ring and the inverters') are VSS; the pfets' n-well and the outer guard ring are VDD.
The BSIM models are outside their range at strike currents: every strike figure is an estimate.} -400 -570 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -390 0 0 {name=p2 lab=VSS}
T {Trigger: RT x CT = 1.0 us at tt (198 kohm x 5.03 pF; review C5 asks 0.75 to 1 us)} -400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RT W=0.69 L=420 mult=1 model=res_high_po spiceprefix=X}
T {RT: res_high_po, 0.69 um wide, 420 um long (609 squares): 198 kohm at tt, 169 to 226 kohm
over the res corners at 27 C. VDD to TRG. With CT, 0.75 us (res and cap low) to 1.27 us (high).
INVA trips low (about 0.35 VDD), so MCL holds on for about 0.4 of RT x CT after a fast edge, and
GCL then takes about 200 ns to fall: 0.55 us or more at every corner (clamp bench, row clamp_on_time).
At 400 um (0.95 us) and MNC 0.42/3, ff_cold gave 0.46 us: res and cap low shorten RT x CT by 25%.} 40 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -230 0 1 {name=lrtp lab=VDD}
C {devices/lab_pin.sym} 0 -170 0 1 {name=lrtm lab=TRG}
C {devices/lab_pin.sym} -20 -200 0 0 {name=lrtb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CT W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CT: one 50 x 50 um cap_mim_m3_1, 5.03 pF (+/-11.5% at the cap corners); top plate (m4) on TRG,
first in LVS; bottom plate on VSS, so a strike on VDD finds TRG held at VSS.} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 70 0 1 {name=lctt lab=TRG}
C {devices/lab_pin.sym} 0 130 0 1 {name=lctb lab=VSS}
T {INVA: the trigger's inverter, skewed low} 250 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPA L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPA 0.5/0.15, MNA 4/0.15: during a 10 us power-up ramp TRG lags VDD by
RT x CT x slope, about 0.2 V, which at VDD near 0.5 V is almost half of it. A balanced
INVA (2 / 0.42) read that lag as a strike when hot: 9.5 mA peak at ss_hot
(scratch run). With the nfet 8 times the pfet it reads TRG as high down to
VDD = 0.5 V at 105 C: about 2 uA peak at ss_hot, 4 uA at tt and 105 C.} 340 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 1 {name=lmpas lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=lmpag lab=TRG}
C {devices/lab_pin.sym} 320 -170 0 1 {name=lmpad lab=N1}
C {devices/lab_pin.sym} 320 -200 0 1 {name=lmpab lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lmnad lab=N1}
C {devices/lab_pin.sym} 280 0 0 0 {name=lmnag lab=TRG}
C {devices/lab_pin.sym} 320 30 0 1 {name=lmnas lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=lmnab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MFB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MFB 0.42/1, N1 to VSS with its gate on N2: once INVA starts to turn the clamp off,
N2 rises and MFB pulls N1 down, so the decision is one edge that a ripple on VDD does
not undo. Weak, so that MPA still wins when a strike comes with the supply up.} 340 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 1 {name=lmfbd lab=N1}
C {devices/lab_pin.sym} 280 200 0 0 {name=lmfbg lab=N2}
C {devices/lab_pin.sym} 320 230 0 1 {name=lmfbs lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=lmfbb lab=VSS}
T {INVB} 650 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPB 4/0.15, MNB 2/0.15: drive INVC's gates (about 90 fF).} 740 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -230 0 1 {name=lmpbs lab=VDD}
C {devices/lab_pin.sym} 680 -200 0 0 {name=lmpbg lab=N1}
C {devices/lab_pin.sym} 720 -170 0 1 {name=lmpbd lab=N2}
C {devices/lab_pin.sym} 720 -200 0 1 {name=lmpbb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=lmnbd lab=N2}
C {devices/lab_pin.sym} 680 0 0 0 {name=lmnbg lab=N1}
C {devices/lab_pin.sym} 720 30 0 1 {name=lmnbs lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=lmnbb lab=VSS}
T {INVC: MCL's gate driver} 1050 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MPC L=0.15 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPC 40 um (8 x 5 um): charges MCL's gate (about 5 pF) in about 1 ns, inside the
strike's rise of 2 to 10 ns.} 1140 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=lmpcs lab=VDD}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=lmpcg lab=N2}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=lmpcd lab=GCL}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=lmpcb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MNC L=5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MNC 0.42/5: weak on purpose. MCL carries about 0.85 A from a 2 V supply step through
the 1 nH VDD bond; cut in a few ns, that current rang VDD to 2.7 V against funl_decap and
retriggered the clamp (scratch run, MNC 20/0.15 and no MFB). This pull-down lets GCL fall
over about 200 ns: L di/dt is then a few mV, and the clamp ends off (rows clamp_step_ring, clamp_step_end). It holds GCL at VSS in
steady state; MCL's gate-drain capacitance puts under 1/6 of a VDD step on GCL.} 1140 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=lmncd lab=GCL}
C {devices/lab_pin.sym} 1080 0 0 0 {name=lmncg lab=N2}
C {devices/lab_pin.sym} 1120 30 0 1 {name=lmncs lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=lmncb lab=VSS}
T {MCL: the clamp} 1500 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=MCL L=0.18 W=640 nf=32 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MCL 2.56 mm at L 0.18: 4 devices (mult) of 32 fingers of 20 um (the kit's model takes at most about
1000 um in one instance), drain VDD, source and body VSS, gate GCL (= VDD when on,
so Vgs = Vds). The kit's model in a DC sweep, before heating: 0.42 A per mm at 2 V and 0.62 at 2.5 V
at ss_hot (0.53 and 0.78 at tt). 2 mm met the 2.5 V aim at ss_hot with little to spare (2.48 V for a
2 kV strike between VDD and VSS, scratch run), which leaves RFIN's path no room: MP1's diode and the
ground diodes take about 1 V each. 2.56 mm: about 2.2 V at ss_hot. Its drain junction is the
diode for a negative strike on VDD. Drawn with drain ballast and guard rings (layout).} 1590 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=lmcld lab=VDD}
C {devices/lab_pin.sym} 1530 0 0 0 {name=lmclg lab=GCL}
C {devices/lab_pin.sym} 1570 30 0 1 {name=lmcls lab=VSS}
C {devices/lab_pin.sym} 1570 0 0 1 {name=lmclb lab=VSS}
