v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_sh: sample of the detector level (switch, dummy, hold capacitor)} -400 -500 0 0 0.6 0.6 {}
T {Ports: IN SAMPLE SAMPLE_B SMP REF VDD VSS. IN is DETI (1.0 to 1.7 V over the corners). SMP tracks IN while SAMPLE is high
and holds while it is low. REF is DETR, funl_det's replica with no tone: C_H holds DETI - DETR, so that the held SMP
rides on VDD as DETI does (about 0.8 of VDD at low frequency, less above a MHz) and the comparison keeps only the
tone's change. SAMPLE and SAMPLE_B come from kit buf_2 and inv_2 outputs (0/VDD, about 100 ps edges).
Scratch runs behind 6.7 kohm: a 30 mV change tracked to 0.02 to 0.42 mV in 60 ns, hold step -0.42 to +0.39 mV.} -400 -450 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -340 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -380 -310 0 0 {name=p2 lab=SAMPLE}
C {devices/ipin.sym} -380 -280 0 0 {name=p3 lab=SAMPLE_B}
C {devices/opin.sym} -380 -250 0 0 {name=p4 lab=SMP}
C {devices/ipin.sym} -380 -160 0 0 {name=p7 lab=REF}
C {devices/iopin.sym} -380 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -380 -190 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MS W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS: switch, pfet_01v8_lvt 4/0.35 with its gate at 0 V while tracking: an nfet would be off at
IN 0.85 to 1.4 V at 1.62 V (review R7); 4 um: a 30 mV change tracked to 0.4 mV in 60 ns at IN 0.85 V
(ss_hot) and 0.94 V (ss_cold), to 0.16 mV or less at 1.1 V and above (2 um left 1.9 mV at 0.85 V)} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SAMPLE_B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=SMP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MDM W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MDM: dummy, half of MS, shorted, on the opposite clock: takes back the part of MS's channel
charge that lands on SMP (more than half, the source being a follower). With C_H on DETR and DETI
and DETR each carrying 0.51 pF (funl_det's CI, CR) the same 0.62 of MS took too much (hold step
-0.58 tt, -0.57 ss_hot, -0.53 mV ff_cold); half gives -0.24 tt, -0.20 ff_cold (sh_track). On C_H
to VSS, 0.62 gave -0.36 to -0.21 mV, half +1.9 mV at ff_cold, 0.75 -1.2 mV} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=SMP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=SAMPLE}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=SMP}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CH model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
T {CH: 1.15 pF (1.02 pF at cap low, >= 1 pF): with MF1 (about 6.7 kohm) and MS, tau_track 9 ns at IN 1.1 V
to 14 ns at 0.85 V (ss_hot): a 60 ns sample is 4.4 to 6.7 tau, the 260 ns first one far over 7 tau (review R6).
Bottom plate on REF (DETR), not VSS: with it on VSS a 20 mV peak sine on VDD moved DETI - SMP by 15.8 mV
(0.1 MHz) to 12.2 mV (5 MHz), with it on VDD by -3.2 mV to 13.3 mV (DETI follows VDD by 0.8 and falls
behind it above a MHz), on DETR by 0.52 mV or less up to 5 MHz at tt, 1.30 mV at most over the corners (make sh-supply). The bottom plate
(metal3) is the side with the larger parasitic: it goes on the driven node} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l9 lab=SMP}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l10 lab=REF}
