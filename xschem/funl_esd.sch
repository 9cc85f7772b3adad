v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_esd: RF input pad with its ESD clamps} -300 -420 0 0 0.6 0.6 {}
T {Ports: PAD VDD VSS. C_pad + C_esd = 200 fF +/- 40 fF: a design value of the input match (Req, Leq).} -300 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} -280 -300 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} -280 -270 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -280 -240 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.18 W=140 nf=28 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MN1 grounded-gate clamp to VSS: 140 um (28 x 5 um) at L 0.18 (HBM-class width), off below ~ -6 dBm at the pad;
its drain junction and overlap are about a quarter of Cp. L 0.18 above minimum for snapback robustness.} 40 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=PAD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=0.18 W=140 nf=28 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1 gate-tied clamp to VDD: 140 um (28 x 5 um) at L 0.18, the same width as MN1 so that both
rails take a positive and a negative zap; about a quarter of Cp.} 340 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=PAD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {devices/capa.sym} 600 0 0 0 {name=CPAD m=1 value=90f}
T {CPAD: estimated parasitic of a 60 x 60 um top-metal pad to substrate (not a kit device);
sized so that pad + clamps give Cp = 200 fF at the bias point. Replaced by extraction once drawn.} 640 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=PAD}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=VSS}
