v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_core: inductively degenerated cascode with capacitive-divider output match} -400 -720 0 0 0.6 0.6 {}
T {Ports: G S D OUT VCAS VDD VSS. Ls (S to VSS) and Ld (VDD to D) are lumped coils in funl_analog.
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
C {devices/iopin.sym} -380 -370 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -380 -340 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=96 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M1: 96 um (48 x 2 um) at L 0.15: gm about 31 mS and Cgs + 2Cgd about 80 fF at 6.5 mA; wide enough that
S21 holds 12 dB at ss_hot (gm -23% at 105 C); 2 um fingers so that the bias replica is one finger.} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MCX L=0.5 W=35 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MCX: gate-source capacitor, an inverted nfet_01v8 (35 um x 0.5, 7 fingers; G at VG, channel at S): 145 fF
that tracks Cox with M1's Cgs, where a MIM would move the input resonance with the MIM corners (+/-11.5%).
Short fingers keep its channel resistance under 1 ohm (Q about 1000 at f0).} -400 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l5 lab=S}
C {devices/lab_pin.sym} -220 0 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} -180 30 0 1 {name=l6b lab=S}
C {devices/lab_pin.sym} -180 0 0 1 {name=l6c lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=96 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M2 cascode: the same 96 um as M1, VGS2 about 1.0 V; VCAS = VGS2 + 0.45 V holds M1 at VDS 0.45 V
(gm falls below 0.4 V) and leaves D 1.0 V of swing at 1.62 V.} 40 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=D}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=VCAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=N1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=C1 W=30.6 L=30.6 MF=5 model=cap_mim_m3_1 spiceprefix=X}
T {C1: 5 units of 1.87 pF (9.4 pF), D to OUT.} 440 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l11 lab=D}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l12 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 W=30.6 L=30.6 MF=12 model=cap_mim_m3_1 spiceprefix=X}
T {C2: 12 units (22.5 pF), OUT to VSS. (C1 + C2)/C1 = 3.4 puts the 50 ohm load at D as about 580 ohm:
with Ld's 185 ohm the loaded Q is about 9 and S21 about 1 dB above a 900 ohm load (gain kept for ss_hot).
C1 in series with C2 (6.6 pF) is most of the tank; the unit size puts the tt centre between codes 3 and 4.
The same 30.6 x 30.6 um unit as C1, so the ratio holds over the MIM corners.} 440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 400 30 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CDEC W=30 L=30 MF=167 model=cap_mim_m3_1 spiceprefix=X}
T {CDEC: 167 units (300 pF) at Ld's return: |Z_VDD(f0)| 0.43 ohm behind the 1 nH bond (review R2).} 1040 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1000 0 0 0 {name=RDMP W=24 L=1 mult=1 model=res_generic_po spiceprefix=X}
T {RDMP + CDMP: damping branch across the bond-CDEC resonance (290 MHz, Z0 = sqrt(1n/300p) = 1.8 ohm):
RDMP 2 ohm (24 squares of poly wide) in series with CDMP 84 units (151 pF).} 1040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l18 lab=NDMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CDMP W=30 L=30 MF=84 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l19 lab=NDMP}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CVC W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
T {CVC: 3 units (5.4 pF) on VCAS: M2's gate is an AC ground at f0 (0.02 ohm) against the bias's kilohms.} 440 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 170 0 1 {name=l21 lab=VCAS}
C {devices/lab_pin.sym} 400 230 0 1 {name=l22 lab=VSS}
