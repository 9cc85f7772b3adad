v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_core: inductively degenerated cascode with capacitive-divider output match} -400 -720 0 0 0.6 0.6 {}
T {Ports: G S D OUT VCAS VSSI VSS. VSSI is the input's own ground pin (the bodies of M1, MCX and M2, and CVC;
Ls returns there in funl_analog), VSS the output's and the rest (review S1); the decoupling is funl_decap (S5). Ls (S to VSSI) and Ld (VDD to D) are lumped coils in funl_analog.
Input match at f0 = 1.2276 GHz (Leroux et al., JSSC 2002, eqs. (1), (2), (8)): Lg 34 nH (Q 30, 8.7 ohm) and
Cp 214 fF give Req 172 ohm at the gate plane; Ct = Cgs + 2Cgd + MCX resonates with Leq and Ls; Rin = gm Ls / Ct
and the NQS term come to 109 ohm there, which with RG, RB and the pad's loss maps to R'S 38 ohm at the antenna
port at tt (34 at ss_hot, 39 at ss_cold, 43 at ff_cold at the best code; S11 -14 dB at worst over the band at tt).
I_D 5.7 mA at tt (bias code 8), gm 33 mS (model bench, tt; sp, four corners; extracted core).} -400 -680 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -520 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -380 -490 0 0 {name=p2 lab=S}
C {devices/iopin.sym} -380 -460 0 0 {name=p3 lab=D}
C {devices/iopin.sym} -380 -430 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -380 -400 0 0 {name=p5 lab=VCAS}
C {devices/iopin.sym} -380 -370 0 0 {name=p6 lab=VSSI}
C {devices/iopin.sym} -380 -340 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=108 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M1: 108 um (48 x 2.25 um) at L 0.15, 5.7 mA at tt: a lower R'S (less loss in the input loop) swings the
gate further for the same input, so M1 is narrower than the 144 um of before at about the same current: its
larger overdrive keeps the input P1dB at -18.7 (ss_cold) and -19.4 dBm (ff_cold, model), and its lower gm
(33 mS at tt) takes gm Ls / Ct down with it. 2.25 um fingers: the bias replica (funl_bias MR) is one finger; RG
6.5 ohm with the drawn G bars (funl_analog).} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSI}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MCX L=0.5 W=21.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MCX: gate-source capacitor, an inverted nfet_01v8 (21.5 um x 0.5, 5 fingers of 4.3 um; G at VG, channel
at S): about 90 fF that tracks Cox with M1's Cgs (a MIM would move the input resonance with the MIM corners,
+/-11.5%); it tops Ct up to the input resonance at f0 on the extracted core now that M1 is narrower: the
resonance sits 0.0 to +1.7% from f0 over the corners and codes, and S11 stays at -8.16 dB or better both 40 fF
above and below RFIN's value (review S3).} -400 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l5 lab=S}
C {devices/lab_pin.sym} -220 0 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} -180 30 0 1 {name=l6b lab=S}
C {devices/lab_pin.sym} -180 0 0 1 {name=l6c lab=VSSI}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.25 W=201.6 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M2 cascode: 201.6 um (48 x 4.2 um) at L 0.25, body on VSSI (one substrate net in the drawn core). L 0.25,
not 0.15: the short cascode's output conductance let the drain tank reach N1 and, through M1's Cgd, the input:
R'S moved 6 ohm over the eight codes at tt at L 0.15 and 3 ohm at L 0.25 (extracted core), and the input
resonance moved with it, so the +/-40 fF rows on RFIN failed at the end codes. The width keeps VGS2 low, so that
VCAS = VGS2 + 0.40 V (1.42 V at ss_hot) leaves funl_bias's feed 0.2 V of headroom at 1.62 V (review S6).} 40 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=D}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=VCAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=N1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l10 lab=VSSI}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=C1 W=30.6 L=30.6 MF=5 model=cap_mim_m3_1 spiceprefix=X}
T {C1: 5 units of 1.87 pF (9.4 pF), D to OUT.} 440 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l11 lab=D}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l12 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 W=30.6 L=30.6 MF=9 model=cap_mim_m3_1 spiceprefix=X}
T {C2: 9 units (16.8 pF), OUT to VSS. (C1 + C2)/C1 = 2.8 puts the 50 ohm load at D as about 390 ohm
against the coil's 174 ohm of loss: the load takes a larger share of the drain current than at the ratio 3.4 of
before, so the coil's temperature coefficient moves S21 less from 105 C to -40 C (review C3): best S21 15.2 dB at
ss_hot, 19.1 at ss_cold, 19.4 at ff_cold (sp). The loaded Q is 7.5 at tt and 8.7 to 8.9 at the cold corners
(model bench). C1 in series with C2 (6.0 pF) is most of the tank; Ld (funl_analog) centres it between codes 3
and 4 at tt. The same 30.6 x 30.6 um unit as C1, so the ratio holds over the MIM corners.} 440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 400 30 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CVC W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
T {CVC: 3 units (5.4 pF) on VCAS: M2's gate is an AC ground at f0 (0.02 ohm) against the bias's kilohms. It returns
to VSSI, M1's own reference: returned to VSS, the output current's drop on VSS's bondwires reached M2's gate and
mu fell to 0.998 near 2 GHz (tt, ff_cold).} 440 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 170 0 1 {name=l21 lab=VCAS}
C {devices/lab_pin.sym} 400 230 0 1 {name=l22 lab=VSSI}
