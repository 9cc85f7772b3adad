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
Cp 200 fF give Req 162 ohm, Leq 54 nH at the gate plane; Ct = Cgs + 2Cgd + CEX = 0.25 pF resonates with Leq
and Ls; Rin = gm Ls / Ct = 70 ohm there, which maps to R'S 34 ohm at the antenna port (S11 -13 dB).
I_D 6.5 mA; gm 28 mS (lowered from the NQS-floor figure so that Gm = EMF-to-drain ~ 0.085 S keeps S21 near
14 dB and the drain swing at -22 dBm inside the headroom).} -400 -680 0 0 0.3 0.3 {}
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
T {M1: 144 um (48 x 3 um) at L 0.15, 6.8 mA: the matched stage's gain goes as sqrt(wT / Ls), and Ct is
fixed by the input resonance, so gate width that replaces MCX's padding is gain for free (96 um gave 12.8 dB at
ss_hot with the bonds and hot coils, 144 um 15.4 dB). 3 um fingers so that the bias replica is one finger; RG
8.2 ohm with the drawn G bars (funl_analog).} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSI}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MCX L=0.5 W=21.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MCX: gate-source capacitor, an inverted nfet_01v8 (7 um x 0.5, one finger; G at VG, channel at S): about
30 fF that tracks Cox with M1's Cgs (a MIM would move the input resonance with the MIM corners, +/-11.5%); it
tops Ct up to the input resonance at f0 on the extracted core (the drawn pad, clamps and G wiring add about
50 fF to RFIN and G; 7 um puts S11 within 1.2 dB of its row both 40 fF above and below RFIN's value, review S3).} -400 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l5 lab=S}
C {devices/lab_pin.sym} -220 0 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} -180 30 0 1 {name=l6b lab=S}
C {devices/lab_pin.sym} -180 0 0 1 {name=l6c lab=VSSI}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.25 W=201.6 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M2 cascode: 144 um (48 x 3 um, M1's pitch), body on VSSI (one substrate net in the drawn core): wider than
needed for gm so that VGS2 is about 0.95 V at ss_hot, and VCAS = VGS2 + 0.40 V leaves funl_bias's feed its
headroom at 1.62 V (review S6); D keeps 1.0 V of swing at 1.62 V.} 40 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=D}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=VCAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=N1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l10 lab=VSSI}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=C1 W=30.6 L=30.6 MF=5 model=cap_mim_m3_1 spiceprefix=X}
T {C1: 5 units of 1.87 pF (9.4 pF), D to OUT.} 440 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l11 lab=D}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l12 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 W=30.6 L=30.6 MF=9 model=cap_mim_m3_1 spiceprefix=X}
T {C2: 12 units (22.5 pF), OUT to VSS. (C1 + C2)/C1 = 3.4 puts the 50 ohm load at D as about 580 ohm:
with Ld's 185 ohm the loaded Q is about 9 and S21 about 1 dB above a 900 ohm load (gain kept for ss_hot).
C1 in series with C2 (6.6 pF) is most of the tank; the unit size puts the tt centre between codes 3 and 4.
The same 30.6 x 30.6 um unit as C1, so the ratio holds over the MIM corners.} 440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 400 30 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CVC W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
T {CVC: 3 units (5.4 pF) on VCAS: M2's gate is an AC ground at f0 (0.02 ohm) against the bias's kilohms. It returns
to VSSI, M1's own reference: returned to VSS, the output current's drop on VSS's bondwires reached M2's gate and
mu fell to 0.998 near 2 GHz (tt, ff_cold).} 440 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 170 0 1 {name=l21 lab=VCAS}
C {devices/lab_pin.sym} 400 230 0 1 {name=l22 lab=VSSI}
