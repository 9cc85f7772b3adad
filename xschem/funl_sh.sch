v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_sh: sample of the detector level (switch, dummy, hold capacitor)} -400 -500 0 0 0.6 0.6 {}
T {Ports: IN SAMPLE SAMPLE_B SMP VDD VSS. IN is DETI (1.0 to 1.7 V over the corners). SMP tracks IN while SAMPLE is high
and holds while it is low. SAMPLE and SAMPLE_B come from kit buf_2 and inv_2 outputs (0/VDD, about 100 ps edges).
Tracking error under 0.1 mV after 60 ns, hold step 0.03 to 0.2 mV, droop under 1 uV per 200 ns (scratch, four corners).} -400 -450 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -340 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -380 -310 0 0 {name=p2 lab=SAMPLE}
C {devices/ipin.sym} -380 -280 0 0 {name=p3 lab=SAMPLE_B}
C {devices/opin.sym} -380 -250 0 0 {name=p4 lab=SMP}
C {devices/iopin.sym} -380 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -380 -190 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MS W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS: switch, pfet_01v8_lvt 2/0.35 with its gate at 0 V while tracking: IN >= 1.0 V gives it
0.3 V or more of overdrive at ss_cold 1.62 V (review R7), about 5 kohm; an nfet would be off there} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SAMPLE_B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=SMP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MDM W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MDM: dummy, half of MS, shorted, on the opposite clock: takes back the half of MS's
channel charge and gate overlap that lands on SMP when MS opens} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=SMP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=SAMPLE}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=SMP}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CH model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
T {CH: 1.15 pF (1.02 pF at cap low, >= 1 pF): with MF1's 6.7 kohm and MS, tau_track 8 to 13 ns, so
a 60 ns sample is >= 5 tau and the 260 ns first one >= 7 tau (review R6); the comparator's
preamp gate (about 40 fF) swapped onto it moves it 3.5% of DETI - SMP per swap} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l9 lab=SMP}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l10 lab=VSS}
