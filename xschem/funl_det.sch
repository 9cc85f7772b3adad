v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_det: square-law power detector with RC filter and two source followers} -400 -900 0 0 0.6 0.6 {}
T {Ports: IN VBD ENCAL DETI DET DETR VDD VSS. IN is RFOUT (about 25 ohm). VBD: gate of a diode nfet_01v8 W 32 L 0.5 (twice MD)
carrying 5 uA in funl_bias, so MD carries 2.5 uA. More RF power gives a LOWER DETI. ENCAL low: 0.03 to 0.2 uA.
DETI drives funl_sh and funl_cmp; DET drives the pin (2 pF pad and probe); DETR, the same chain with no tone, is
the bottom plate of funl_sh's C_H. 55 to 60 uA from VDD.
DETI = VDD - IR(1 + dI/I) + VSG(MF1): 0.92 V (ss_hot) to 1.22 V (ff_cold) with the -30 dBm tone at the best code
(detcomp), up to 1.61 V with no tone (ff_cold): the range of funl_sh's and funl_cmp's pfet_01v8_lvt switches and
of the nfet preamp. 1 dB step at -30 dBm (detcomp, 30 samples, run C12): 21 to 23 mV ss_hot, 42 to 46 tt, 40 to 77 ss_cold, 73 to 84 ff_cold.
DETI follows VDD by about 0.8 at low frequency (MD's output conductance against RL's 340 kohm) and falls behind it
above a MHz (the filter): DETR follows VDD the same way, so the held comparison does not see VDD (sh_supply).} -400 -850 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -660 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -380 -630 0 0 {name=p2 lab=VBD}
C {devices/ipin.sym} -380 -600 0 0 {name=p3 lab=ENCAL}
C {devices/opin.sym} -380 -570 0 0 {name=p4 lab=DETI}
C {devices/opin.sym} -380 -540 0 0 {name=p5 lab=DET}
C {devices/opin.sym} -380 -420 0 0 {name=p8 lab=DETR}
C {devices/iopin.sym} -380 -510 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -380 -480 0 0 {name=p7 lab=VSS}
T {Enable: ENB inverter, VBD switch, pull-downs} 0 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MI1/MI2: minimum inverter, ENCAL to ENB (static)} 40 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=ENCAL}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=ENCAL}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MSW W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSW: passes VBD (about 0.56 V) to VBI when ENCAL is high;
gates only, no DC current: 1 um is plenty} 440 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=VBI}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=ENCAL}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 lab=VBD}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MPD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPD: ENCAL low pulls VBI to VSS: MD, MB off} 840 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l13 lab=VBI}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=CVB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {CVB: 0.2 pF holds VBI against the RF that leaks back through RB} 1240 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l17 lab=VBI}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l18 lab=VSS}
T {Detector and RC filter} 0 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {CC: 72 fF against about 40 fF at G: 0.64 of RFOUT reaches the gate, 40 mV peak for the
-30 dBm tone at the best code at tt (62 mV at RFOUT) = 0.9 nVT of MD (n about 1.75: nVT 45 mV at 27 C);
25 fF of load on RFOUT} 40 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l19 lab=IN}
C {devices/lab_pin.sym} 0 30 0 1 {name=l20 lab=G}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RB W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {RB: 60 kohm (>= 50 k at res low): gate bias from VBI; far above the 1 kohm of CC + Cg at f0;
RB (CC + Cg) = 12 ns, so the gate's rectified DC settles inside a code} 440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l21 lab=VBI}
C {devices/lab_pin.sym} 400 30 0 1 {name=l22 lab=G}
C {devices/lab_pin.sym} 380 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MD W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MD: detector, 16/0.5 at 2.5 uA (weak inversion, W/L 32): the mean current rises
about 15% for 40 mV peak at the gate (tt), 7% at ss_hot; L 0.5 keeps fT well above f0} 840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l24 lab=D}
C {devices/lab_pin.sym} 780 0 0 0 {name=l25 lab=G}
C {devices/lab_pin.sym} 820 30 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RL W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
T {RL: 340 kohm load (325 ohm/sq), IR 0.91 V at tt: the largest drop that keeps DETI under VDD - 0.25 V
at ss_cold with no tone; the 1 dB step is 0.206 x dI/I x IR, 18 mV at ss_hot (the least)} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l29 lab=D}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {CD: 8 fF; with the parasitics at D (about 40 fF) the first pole, 12 ns with RL} 1640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l31 lab=D}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
T {R2: 200 kohm, second pole with C2 (4 ns): carrier ripple at DETI 0.2 to 1.1 mV pp} 2040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l33 lab=D}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l34 lab=F}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {C2: 18 fF; 160 ns after a 1 dB step DETI is within 0.03 mV (tt) to 0.35 mV (ss_cold) of its end value} 2440 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l36 lab=F}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l37 lab=VSS}
T {Follower bias and followers} 0 270 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MB: copy of MD, 2.5 uA into the PMOS diode} 40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l38 lab=PB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l39 lab=VBI}
C {devices/lab_pin.sym} 20 430 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPB W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPB: PMOS diode, 2/1 (one finger, a clean model bin)} 440 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 380 400 0 0 {name=l43 lab=PB}
C {devices/lab_pin.sym} 420 430 0 1 {name=l44 lab=PB}
C {devices/lab_pin.sym} 420 400 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPE: ENCAL low pulls PB to VDD: MS1, MS2 off} 840 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 370 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 780 400 0 0 {name=l47 lab=ENCAL}
C {devices/lab_pin.sym} 820 430 0 1 {name=l48 lab=PB}
C {devices/lab_pin.sym} 820 400 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MS1 W=24 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS1: 12 x MPB (4 fingers of 6 um), 22 uA into DETI (tt): gm of MF1 0.19 mS (5.3 kohm), so C_H (1.15 pF)
tracks with tau 9 to 14 ns; 1/4 of this current left 1.9 to 2.9 mV after the first 60 ns sample} 1240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l51 lab=PB}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l52 lab=DETI}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MF1 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MF1: PMOS follower (lvt, own well tied to its source: gain near 1) shifts F up by
VSG 0.47 V (tt) to 0.67 V (ss_cold) into the comparator's range; no signal current} 1640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l54 lab=DETI}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l55 lab=F}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l57 lab=DETI}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MS2 W=6 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS2: 3 x MPB, 5.6 uA into DET (tt)} 2040 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l59 lab=PB}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l60 lab=DET}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=MF2 W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MF2: quarter of MF1 at a quarter of the current (same VSG): DET tracks DETI; its own
follower keeps the pin's 2 pF off the filter and off DETI (review R6)} 2440 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l62 lab=DET}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l63 lab=F}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l65 lab=DET}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=CI model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {CI: 0.51 pF on DETI, the twin of CR on DETR: the comparator's and the sample's kicks land on
equal capacitance on both sides of C_H, and both followers fall behind VDD alike (sh_supply)} 2840 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 370 0 1 {name=l66 lab=DETI}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l67 lab=VSS}
T {Replica with no tone: DETR, the reference of the held sample} 0 670 0 0 0.4 0.4 {}
T {A copy of the detector chain from the gate on (same devices, same bias, same filter, same follower),
its gate at VBI with no RF. It carries no signal; it moves with VDD as DETI does, and funl_sh holds its
sample on C_H between SMP and DETR, so that DETI - SMP keeps the tone's change and loses VDD's (review S9's
one-for-one rise of DETI is about 0.8 of VDD at low frequency, and less above a MHz). 20 mV peak on VDD
with the sample held moved DETI - SMP by 15.8 mV (C_H on VSS) and, with this replica, 0.35 / 0.34 / 0.52 mV
at 0.1 / 1 / 5 MHz at tt and 1.30 mV at most over the corners (5 MHz, ss_cold; make sh-supply, 2026-12-25). About 25 uA more from VDD while ENCAL is high; none when low.} 0 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CCR model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {CCR: CC's twin, to VSS: the replica's gate sees the same
capacitance behind RBR as MD's does behind RB} 40 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 970 0 1 {name=l68 lab=GR}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=RBR W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {RBR: RB's twin (60 kohm from VBI)} 440 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 970 0 1 {name=l70 lab=VBI}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l71 lab=GR}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MDR W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MDR: MD's twin at 2.5 uA with no tone (its output conductance
sets how far D, and so DETI, follows VDD); to be drawn beside MD (funl_det has no layout yet)} 840 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 970 0 1 {name=l73 lab=DR}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l74 lab=GR}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=RLR W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
T {RLR: RL's twin (340 kohm to VDD)} 1240 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l78 lab=DR}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=CDR model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {CDR: CD's twin (8 fF)} 1640 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l80 lab=DR}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1000 0 0 {name=R2R W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
T {R2R: R2's twin (200 kohm)} 2040 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 970 0 1 {name=l82 lab=DR}
C {devices/lab_pin.sym} 2000 1030 0 1 {name=l83 lab=FR}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1000 0 0 {name=C2R model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {C2R: C2's twin (18 fF)} 2440 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 970 0 1 {name=l85 lab=FR}
C {devices/lab_pin.sym} 2400 1030 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MS1R W=24 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS1R: MS1's twin from PB (22 uA at tt): DETR drives C_H's bottom plate while the sample tracks,
as DETI drives its top; ENCAL low turns it off with MS1} 40 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l88 lab=PB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l89 lab=DETR}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=MF1R W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MF1R: MF1's twin, own well on its source} 440 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l91 lab=DETR}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l92 lab=FR}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l94 lab=DETR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=CR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {CR: 0.51 pF on DETR. The comparator's strobes and swaps kick SMP, and through C_H the follower:
with no capacitor on DETR it swung 16 to 30 mV at each strobe and sat 0.5 mV low while strobing, the
crossbar moved 64% of DETI - SMP onto SMP over 15 swaps (54% with C_H on VSS) and the hold step was
-0.93 mV (tt). CR alone made DETR lag VDD above a MHz (1.4 mV at 5 MHz with CR to VDD); with CI, its
twin on DETI, both followers lag alike: 0.44 mV at 5 MHz, 52% over 15 swaps (sh_supply, sh_track at tt)} 840 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l95 lab=DETR}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l96 lab=VSS}
