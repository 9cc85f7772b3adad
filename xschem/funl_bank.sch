v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_bank: 3-bit binary MIM bank on the drain tank} -400 -520 0 0 0.6 0.6 {}
T {Ports: D B0 B1 B2 VDD VSS. Bit k switches 2^k units of C_u = 0.45 pF (15 x 15 um) from D to VSS.
Higher code, more capacitance, lower frequency. 3.15 pF over a 6.9 pF fixed tank gives about 20% of f0,
with the switches' off capacitance counted (review R12: >= 17%). Each unit's switch is 120 um of nfet_01v8
(6.4 ohm on: unit Q = 1/(w Ron Cu) = 45 >= 40). Off, the switch drain X sits at VDD/2 on a divider of
two 90 kohm res_high_po (RH to VDD, RL to VSS). D sits at VDD and X follows its swing through C_u (0.8 of
it): from VDD/2 the off drain stays under the 1.8 V devices' 1.98 V and above VSS at -22 dBm at 1.98 V
(review T2; held at VDD, it reached 2.55 V). VDD/2, not higher: the most swing before either limit. The
cost: at half the reverse bias the off junction adds 4 to 6 fF a unit at D (code 0: 0.51 to 0.54 pF,
ff_cold), 0.25% of tuning.} -400 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -360 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -380 -330 0 0 {name=p2 lab=B0}
C {devices/ipin.sym} -380 -300 0 0 {name=p3 lab=B1}
C {devices/ipin.sym} -380 -270 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} -380 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -380 -210 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CB0 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CB0: 1 unit(s) of 0.45 pF} 40 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -130 0 1 {name=lc0a lab=D}
C {devices/lab_pin.sym} 0 -70 0 1 {name=lc0b lab=X0}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=MS0 L=0.15 W=120 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS0: 120 um (24 x 5 um), 120 um a unit: Ron 6.4/1 ohm} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 1 {name=lm0d lab=X0}
C {devices/lab_pin.sym} -40 0 0 0 {name=lm0g lab=B0}
C {devices/lab_pin.sym} 0 30 0 1 {name=lm0s lab=VSS}
C {devices/lab_pin.sym} 0 0 0 1 {name=lm0b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=RH0 W=0.35 L=89.7 mult=1 model=res_high_po spiceprefix=X}
T {RH0: 90 kohm at tt (256 squares at 0.35 um: a quarter of the area and capacitance at 0.69 um),
VDD to X0: with RL0, X0 at VDD/2 when off (10 uA at 1.8 V); 20 uA when on} 240 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -130 0 1 {name=lr0p lab=VDD}
C {devices/lab_pin.sym} 200 -70 0 1 {name=lr0m lab=X0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lr0b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 350 -100 0 0 {name=RL0 W=0.35 L=89.7 mult=1 model=res_high_po spiceprefix=X}
T {RL0: 90 kohm, X0 to VSS, the divider's lower half: 45 kohm behind X0, so X0 settles
with tau about 25 ns after bit 0 turns off (a quarter of bit 2's 105 ns at tt); 1.5 x 45 kohm in parallel at D} 390 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 350 -130 0 1 {name=ll0p lab=X0}
C {devices/lab_pin.sym} 350 -70 0 1 {name=ll0m lab=VSS}
C {devices/lab_pin.sym} 330 -100 0 0 {name=ll0b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=CB1 W=15 L=15 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {CB1: 2 unit(s) of 0.45 pF} 540 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -130 0 1 {name=lc1a lab=D}
C {devices/lab_pin.sym} 500 -70 0 1 {name=lc1b lab=X1}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MS1 L=0.15 W=240 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS1: 240 um (48 x 5 um), 120 um a unit: Ron 6.4/2 ohm} 540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -30 0 1 {name=lm1d lab=X1}
C {devices/lab_pin.sym} 460 0 0 0 {name=lm1g lab=B1}
C {devices/lab_pin.sym} 500 30 0 1 {name=lm1s lab=VSS}
C {devices/lab_pin.sym} 500 0 0 1 {name=lm1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=RH1 W=0.35 L=89.7 mult=1 model=res_high_po spiceprefix=X}
T {RH1: 90 kohm at tt (256 squares at 0.35 um: a quarter of the area and capacitance at 0.69 um),
VDD to X1: with RL1, X1 at VDD/2 when off (10 uA at 1.8 V); 20 uA when on} 740 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -130 0 1 {name=lr1p lab=VDD}
C {devices/lab_pin.sym} 700 -70 0 1 {name=lr1m lab=X1}
C {devices/lab_pin.sym} 680 -100 0 0 {name=lr1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 850 -100 0 0 {name=RL1 W=0.35 L=89.7 mult=1 model=res_high_po spiceprefix=X}
T {RL1: 90 kohm, X1 to VSS, the divider's lower half: 45 kohm behind X1, so X1 settles
with tau about 50 ns after bit 1 turns off (half of bit 2's 105 ns at tt); 1.5 x 45 kohm in parallel at D} 890 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 850 -130 0 1 {name=ll1p lab=X1}
C {devices/lab_pin.sym} 850 -70 0 1 {name=ll1m lab=VSS}
C {devices/lab_pin.sym} 830 -100 0 0 {name=ll1b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CB2 W=15 L=15 MF=4 model=cap_mim_m3_1 spiceprefix=X}
T {CB2: 4 unit(s) of 0.45 pF} 1040 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=lc2a lab=D}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=lc2b lab=X2}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MS2 L=0.15 W=480 nf=96 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS2: 480 um (96 x 5 um), 120 um a unit: Ron 6.4/4 ohm} 1040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=lm2d lab=X2}
C {devices/lab_pin.sym} 960 0 0 0 {name=lm2g lab=B2}
C {devices/lab_pin.sym} 1000 30 0 1 {name=lm2s lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=lm2b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -100 0 0 {name=RH2 W=0.35 L=89.7 mult=1 model=res_high_po spiceprefix=X}
T {RH2: 90 kohm at tt (256 squares at 0.35 um: a quarter of the area and capacitance at 0.69 um),
VDD to X2: with RL2, X2 at VDD/2 when off (10 uA at 1.8 V); 20 uA when on} 1240 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=lr2p lab=VDD}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=lr2m lab=X2}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=lr2b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1350 -100 0 0 {name=RL2 W=0.35 L=89.7 mult=1 model=res_high_po spiceprefix=X}
T {RL2: 90 kohm, X2 to VSS, the divider's lower half: 45 kohm behind X2, so X2 settles
with tau 105 ns after bit 2 turns off (tt, a transient from code 4 to 3); 1.5 x 45 kohm in parallel at D} 1390 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1350 -130 0 1 {name=ll2p lab=X2}
C {devices/lab_pin.sym} 1350 -70 0 1 {name=ll2m lab=VSS}
C {devices/lab_pin.sym} 1330 -100 0 0 {name=ll2b lab=VSS}
