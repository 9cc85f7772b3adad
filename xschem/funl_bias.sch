v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_bias: mirror bias of the core from IREF, with a 4-bit binary trim} -400 -820 0 0 0.6 0.6 {}
T {Ports: IREF EN BT0 BT1 BT2 BT3 VG VCAS VBD VDD VSS VBK LP. IREF (100 uA into the pin) is the only reference.
VG: a one-finger replica of M1 (2.25 um x 0.15, ratio 48 in width) fed from a PMOS mirror of 12.5 uA units
(4/0.5) on PB: a base of 9 units and MPR2, and BT's binary trim of 1, 2, 4 and 8 fingers of 1.35/0.5, each finger
with its own 2/0.15 switch. At tt the base is 112.8 uA and a finger 4.68 uA, so code 8 feeds 150.2 uA. M1 sits
at VDS 0.39 V and the replica at about 1 V, so the current ratio is about 38, not 48: code 8 gives I_D 5.70 mA at
tt, where S21 at ff_cold stays under the 19.5 dB ceiling; codes 0..15 span -24.5% .. +21.0% of it in steps of
3.0% (bias_trim bench).
VCAS = VGS(replica of M2) + 30 uA x 13.3 kohm = VGS2 + 0.40 V. VBD: 5 uA into the detector's diode.
EN low: PB to VDD (all mirrors off), IREF, VG, VCAS and VBD to VSS, and VBK (funl_bank's dividers) let go.
About 0.26 mA from VDD at code 8, IREF's 100 uA and VBK's load apart.
LP high (the low-power mode): MRL, MR's twin, joins the replica (its gate put on VG through MSLN and MSLP),
so the same feed sets VG for half the width ratio; BT's steps scale with it.} -400 -780 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -640 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -380 -610 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -380 -580 0 0 {name=p3 lab=BT0}
C {devices/ipin.sym} -380 -550 0 0 {name=p4 lab=BT1}
C {devices/ipin.sym} -380 -520 0 0 {name=p5 lab=BT2}
C {devices/ipin.sym} -380 -490 0 0 {name=p6 lab=BT3}
C {devices/opin.sym} -380 -460 0 0 {name=p7 lab=VG}
C {devices/opin.sym} -380 -430 0 0 {name=p8 lab=VCAS}
C {devices/opin.sym} -380 -400 0 0 {name=p9 lab=VBD}
C {devices/iopin.sym} -380 -370 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -380 -340 0 0 {name=p11 lab=VSS}
C {devices/opin.sym} -380 -310 0 0 {name=p12 lab=VBK}
C {devices/ipin.sym} -380 -280 0 0 {name=p13 lab=LP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MN0: input diode, 4 x 4/2: IREF 100 uA at VGS about 0.85 V (long L for matching), room for MN1 at 1.62 V} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMN0t lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMN0g lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMN0s lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMN0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MN1: half of MN0 (2 x 4/2): 50 uA from the PMOS diode} 340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lMN1t lab=PB}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMN1g lab=IREF}
C {devices/lab_pin.sym} 320 30 0 1 {name=lMN1s lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=lMN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPD L=0.5 W=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPD: PMOS diode, 4 units of 4/0.5 (L 0.5: |VT| about 0.85 V, headroom at 1.62 V): 12.5 uA a unit} 340 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 1 {name=lMPDt lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=lMPDg lab=PB}
C {devices/lab_pin.sym} 320 -270 0 1 {name=lMPDs lab=PB}
C {devices/lab_pin.sym} 320 -300 0 1 {name=lMPDb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPR L=0.5 W=4 nf=1 mult=9 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPR: replica feed base, 9 units (108.5 uA at tt: 12.1 uA a unit, at lower VDS than the diode's)} 640 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -330 0 1 {name=lMPRt lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=lMPRg lab=PB}
C {devices/lab_pin.sym} 620 -270 0 1 {name=lMPRs lab=VG}
C {devices/lab_pin.sym} 620 -300 0 1 {name=lMPRb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPR2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPR2: 1/0.5 (4.3 uA at tt): with MPR the base, 112.8 uA at tt (0.75 of code 8's feed), for I_D 5.70 mA
at code 8} 940 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -330 0 1 {name=lMPR2t lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 0 {name=lMPR2g lab=PB}
C {devices/lab_pin.sym} 920 -270 0 1 {name=lMPR2s lab=VG}
C {devices/lab_pin.sym} 920 -300 0 1 {name=lMPR2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MS0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS0: switch of trim bit 0, on when BT0 is high: one 2/0.15 for MT0's one finger, as every finger has,
so every branch drops the same: 9.4 mV at tt (8.4 to 10.9 mV over the corners), and the weights stay binary} 1240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=lMS0t lab=VDD}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=lMS0g lab=BTB0}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=lMS0s lab=T0}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=lMS0b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MT0 L=0.5 W=1.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT0: trim bit 0: 1 finger(s) of 1.35/0.5, 0.34 unit in width (4.68 uA at tt, 3.0% of I_D) each} 1240 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=lMT0t lab=T0}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=lMT0g lab=PB}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=lMT0s lab=VG}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=lMT0b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIP0: inverter for BT0} 1240 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=lMIP0t lab=VDD}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=lMIP0g lab=BT0}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=lMIP0s lab=BTB0}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=lMIP0b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -650 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIN0: inverter for BT0} 1240 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=lMIN0t lab=BTB0}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=lMIN0g lab=BT0}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=lMIN0s lab=VSS}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=lMIN0b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS1: switch of trim bit 1, on when BT1 is high: 2 x 2/0.15, one for each of MT1's 2 fingers, so it drops
what MS0 drops (9.4 mV at tt, 8.4 to 10.9 mV over the corners) and bit 1 weighs 2 LSB} 1540 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=lMS1t lab=VDD}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=lMS1g lab=BTB1}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=lMS1s lab=T1}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=lMS1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MT1 L=0.5 W=1.35 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT1: trim bit 1: 2 finger(s) of 1.35/0.5, 0.34 unit in width (4.68 uA at tt, 3.0% of I_D) each} 1540 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=lMT1t lab=T1}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=lMT1g lab=PB}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=lMT1s lab=VG}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=lMT1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -800 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIP1: inverter for BT1} 1540 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -830 0 1 {name=lMIP1t lab=VDD}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=lMIP1g lab=BT1}
C {devices/lab_pin.sym} 1520 -770 0 1 {name=lMIP1s lab=BTB1}
C {devices/lab_pin.sym} 1520 -800 0 1 {name=lMIP1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -650 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIN1: inverter for BT1} 1540 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -680 0 1 {name=lMIN1t lab=BTB1}
C {devices/lab_pin.sym} 1480 -650 0 0 {name=lMIN1g lab=BT1}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=lMIN1s lab=VSS}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=lMIN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS2: switch of trim bit 2, on when BT2 is high: 4 x 2/0.15, one for each of MT2's 4 fingers, so it drops
what MS0 drops (9.4 mV at tt, 8.4 to 10.9 mV over the corners) and bit 2 weighs 4 LSB} 1840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=lMS2t lab=VDD}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=lMS2g lab=BTB2}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=lMS2s lab=T2}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=lMS2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MT2 L=0.5 W=1.35 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT2: trim bit 2: 4 finger(s) of 1.35/0.5, 0.34 unit in width (4.68 uA at tt, 3.0% of I_D) each} 1840 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=lMT2t lab=T2}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=lMT2g lab=PB}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=lMT2s lab=VG}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=lMT2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIP2: inverter for BT2} 1840 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=lMIP2t lab=VDD}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=lMIP2g lab=BT2}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=lMIP2s lab=BTB2}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=lMIP2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -650 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIN2: inverter for BT2} 1840 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=lMIN2t lab=BTB2}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=lMIN2g lab=BT2}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=lMIN2s lab=VSS}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=lMIN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS3: switch of trim bit 3, on when BT3 is high: 8 x 2/0.15, one for each of MT3's 8 fingers, so it drops
what MS0 drops (9.4 mV at tt, 8.4 to 10.9 mV over the corners) and bit 3 weighs 8 LSB} 2140 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=lMS3t lab=VDD}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=lMS3g lab=BTB3}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=lMS3s lab=T3}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=lMS3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MT3 L=0.5 W=1.35 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT3: trim bit 3: 8 finger(s) of 1.35/0.5, 0.34 unit in width (4.68 uA at tt, 3.0% of I_D) each} 2140 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=lMT3t lab=T3}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=lMT3g lab=PB}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=lMT3s lab=VG}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=lMT3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -800 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIP3: inverter for BT3} 2140 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -830 0 1 {name=lMIP3t lab=VDD}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=lMIP3g lab=BT3}
C {devices/lab_pin.sym} 2120 -770 0 1 {name=lMIP3s lab=BTB3}
C {devices/lab_pin.sym} 2120 -800 0 1 {name=lMIP3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -650 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIN3: inverter for BT3} 2140 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -680 0 1 {name=lMIN3t lab=BTB3}
C {devices/lab_pin.sym} 2080 -650 0 0 {name=lMIN3g lab=BT3}
C {devices/lab_pin.sym} 2120 -620 0 1 {name=lMIN3s lab=VSS}
C {devices/lab_pin.sym} 2120 -650 0 1 {name=lMIN3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MR L=0.15 W=2.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MR: one finger of M1 (2.25 um, L 0.15), diode: sets VG for I_D = 48 x its current (less M1's DIBL at VDS 0.39 V)} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMRt lab=VG}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMRg lab=VG}
C {devices/lab_pin.sym} 620 30 0 1 {name=lMRs lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=lMRb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MRL L=0.15 W=2.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MRL: LP's replica finger, MR's twin (a finger of M1) and diode-connected beside it, so at the same VDS: LP high
puts its gate on VG, the replica ratio falls from 48 to 24 in width and the core takes about half its current
(BT's steps scale with it). Switched at its gate, which carries no current, not in its drain or source} 940 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=lMRLt lab=VG}
C {devices/lab_pin.sym} 880 0 0 0 {name=lMRLg lab=GL}
C {devices/lab_pin.sym} 920 30 0 1 {name=lMRLs lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=lMRLb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -500 0 0 {name=MSLN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSLN, MSLP: the transmission gate from VG to MRL's gate GL with LP high (no DC current: GL settles to VG);
both, since an nfet alone passes VG only to about LP - VT, under VG at ss_cold} 940 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5820 -530 0 1 {name=lMSLNt lab=VG}
C {devices/lab_pin.sym} 5780 -500 0 0 {name=lMSLNg lab=LP}
C {devices/lab_pin.sym} 5820 -470 0 1 {name=lMSLNs lab=GL}
C {devices/lab_pin.sym} 5820 -500 0 1 {name=lMSLNb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -500 0 0 {name=MSLP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSLP: the transmission gate's pfet (its source side on VG, about 0.9 V)} 6040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6020 -530 0 1 {name=lMSLPt lab=VG}
C {devices/lab_pin.sym} 5980 -500 0 0 {name=lMSLPg lab=LPB}
C {devices/lab_pin.sym} 6020 -470 0 1 {name=lMSLPs lab=GL}
C {devices/lab_pin.sym} 6020 -500 0 1 {name=lMSLPb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -300 0 0 {name=MSLD L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSLD: holds GL at VSS with LP low, so MRL is off} 6040 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6020 -330 0 1 {name=lMSLDt lab=GL}
C {devices/lab_pin.sym} 5980 -300 0 0 {name=lMSLDg lab=LPB}
C {devices/lab_pin.sym} 6020 -270 0 1 {name=lMSLDs lab=VSS}
C {devices/lab_pin.sym} 6020 -300 0 1 {name=lMSLDb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -500 0 0 {name=MILP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MILP: inverter for LP} 6240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6220 -530 0 1 {name=lMILPt lab=VDD}
C {devices/lab_pin.sym} 6180 -500 0 0 {name=lMILPg lab=LP}
C {devices/lab_pin.sym} 6220 -470 0 1 {name=lMILPs lab=LPB}
C {devices/lab_pin.sym} 6220 -500 0 1 {name=lMILPb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -300 0 0 {name=MILN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MILN: inverter for LP} 6240 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6220 -330 0 1 {name=lMILNt lab=LPB}
C {devices/lab_pin.sym} 6180 -300 0 0 {name=lMILNg lab=LP}
C {devices/lab_pin.sym} 6220 -270 0 1 {name=lMILNs lab=VSS}
C {devices/lab_pin.sym} 6220 -300 0 1 {name=lMILNb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CVG W=31.6 L=31.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CVG: 2 pF on VG: with RB 40 kohm the replica's noise is filtered far below f0 (2 MHz).} 640 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 170 0 1 {name=lcvg1 lab=VG}
C {devices/lab_pin.sym} 600 230 0 1 {name=lcvg2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=MPC L=0.5 W=4 nf=1 mult=12 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPC: 12 units of 4/0.5 on PBC (2.5 uA a unit): 30 uA into the VCAS stack, saturated with 0.15 V across it
(review S6: on PB, at 12.5 uA a unit, it needed 0.25 V and ran out of headroom at 1.62 V)} 2740 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=lMPCt lab=VDD}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=lMPCg lab=PBC}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=lMPCs lab=VCAS}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=lMPCb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MC L=0.25 W=0.88 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MC: replica of M2 (L 0.25; 30 uA in 0.88 um, 1.2 times M2's density at 5.7 mA in 201.6 um): M1's VDS 0.39 V at tt, 0.43 at ss_hot, 0.35 at ff_cold (power bench)} 2740 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=lMCt lab=VCAS}
C {devices/lab_pin.sym} 2680 0 0 0 {name=lMCg lab=VCAS}
C {devices/lab_pin.sym} 2720 30 0 1 {name=lMCs lab=NC}
C {devices/lab_pin.sym} 2720 0 0 1 {name=lMCb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2720 200 0 0 {name=RC W=0.69 L=25.5 mult=1 model=res_high_po spiceprefix=X}
T {RC: 13.3 kohm (37 squares): 30 uA x 13.3 kohm = 0.40 V = M1's VDS (about Vdsat1 + 0.1 V), so that VCAS
sits at VGS2 + 0.40 V and MPC keeps 0.19 V at 1.62 V, ss_hot (VCAS 1.426 V, crossings record)} 2760 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 170 0 1 {name=lrc1 lab=NC}
C {devices/lab_pin.sym} 2720 230 0 1 {name=lrc2 lab=VSS}
C {devices/lab_pin.sym} 2700 200 0 0 {name=lrc3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -420 0 0 {name=MPB1 L=0.5 W=1.6 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -450 0 1 {name=lMPB1t lab=VDD}
C {devices/lab_pin.sym} 2780 -420 0 0 {name=lMPB1g lab=PB}
C {devices/lab_pin.sym} 2820 -390 0 1 {name=lMPB1s lab=NB1}
C {devices/lab_pin.sym} 2820 -420 0 1 {name=lMPB1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -420 0 0 {name=MPB2 L=0.5 W=1.6 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 -450 0 1 {name=lMPB2t lab=NB1}
C {devices/lab_pin.sym} 2900 -420 0 0 {name=lMPB2g lab=PB}
C {devices/lab_pin.sym} 2940 -390 0 1 {name=lMPB2s lab=NB2}
C {devices/lab_pin.sym} 2940 -420 0 1 {name=lMPB2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -420 0 0 {name=MPB3 L=0.5 W=1.6 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3060 -450 0 1 {name=lMPB3t lab=NB2}
C {devices/lab_pin.sym} 3020 -420 0 0 {name=lMPB3g lab=PB}
C {devices/lab_pin.sym} 3060 -390 0 1 {name=lMPB3s lab=NB3}
C {devices/lab_pin.sym} 3060 -420 0 1 {name=lMPB3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -420 0 0 {name=MPB4 L=0.5 W=1.6 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 -450 0 1 {name=lMPB4t lab=NB3}
C {devices/lab_pin.sym} 3140 -420 0 0 {name=lMPB4g lab=PB}
C {devices/lab_pin.sym} 3180 -390 0 1 {name=lMPB4s lab=VBD}
C {devices/lab_pin.sym} 3180 -420 0 1 {name=lMPB4b lab=VDD}
T {MPB1-MPB4: the VBD feed, four in series of five 1.6/0.5 in parallel (W/L of one 1.6/0.5, 6.3 uA at tt):
20 times the gate area of the single 1.6/0.5 it replaces, so its own mismatch falls by about 4.5. It was taken
for most of DETI's spread (sigma 42 to 65 mV); the spread fell only to 36 to 54 mV (run C4), so most of it lies
elsewhere (pending: deti_spread). Short units stay in the kit's 0.5 um bins, which track PB's diode over the
corners, where an L 2 device gave 17% more current at ss_cold} 2800 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MB L=0.5 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MB: VBD diode, 32 um (8 x 4 um) at L 0.5: the replica of the detector device (funl_det MD, 16/0.5) and its bias mirror, so the detector draws a set multiple of 5 uA} 3040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=lMBt lab=VBD}
C {devices/lab_pin.sym} 2980 0 0 0 {name=lMBg lab=VBD}
C {devices/lab_pin.sym} 3020 30 0 1 {name=lMBs lab=VSS}
C {devices/lab_pin.sym} 3020 0 0 1 {name=lMBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -800 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPE: EN inverter} 3340 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3320 -830 0 1 {name=lMPEt lab=VDD}
C {devices/lab_pin.sym} 3280 -800 0 0 {name=lMPEg lab=EN}
C {devices/lab_pin.sym} 3320 -770 0 1 {name=lMPEs lab=ENB}
C {devices/lab_pin.sym} 3320 -800 0 1 {name=lMPEb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -650 0 0 {name=MNE L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MNE: EN inverter} 3340 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3320 -680 0 1 {name=lMNEt lab=ENB}
C {devices/lab_pin.sym} 3280 -650 0 0 {name=lMNEg lab=EN}
C {devices/lab_pin.sym} 3320 -620 0 1 {name=lMNEs lab=VSS}
C {devices/lab_pin.sym} 3320 -650 0 1 {name=lMNEb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -500 0 0 {name=MOFP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOFP: EN low: PB to VDD, every mirror off} 3640 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 -530 0 1 {name=lMOFPt lab=VDD}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=lMOFPg lab=EN}
C {devices/lab_pin.sym} 3620 -470 0 1 {name=lMOFPs lab=PB}
C {devices/lab_pin.sym} 3620 -500 0 1 {name=lMOFPb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MOF0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOF0: EN low: IREF to VSS} 3640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=lMOF0t lab=IREF}
C {devices/lab_pin.sym} 3580 0 0 0 {name=lMOF0g lab=ENB}
C {devices/lab_pin.sym} 3620 30 0 1 {name=lMOF0s lab=VSS}
C {devices/lab_pin.sym} 3620 0 0 1 {name=lMOF0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=MOF1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOF1: EN low: VG to VSS (core off)} 3940 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=lMOF1t lab=VG}
C {devices/lab_pin.sym} 3880 0 0 0 {name=lMOF1g lab=ENB}
C {devices/lab_pin.sym} 3920 30 0 1 {name=lMOF1s lab=VSS}
C {devices/lab_pin.sym} 3920 0 0 1 {name=lMOF1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MOF2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOF2: EN low: VCAS to VSS} 4240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=lMOF2t lab=VCAS}
C {devices/lab_pin.sym} 4180 0 0 0 {name=lMOF2g lab=ENB}
C {devices/lab_pin.sym} 4220 30 0 1 {name=lMOF2s lab=VSS}
C {devices/lab_pin.sym} 4220 0 0 1 {name=lMOF2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MOF3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOF3: EN low: VBD to VSS (detector off)} 4540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=lMOF3t lab=VBD}
C {devices/lab_pin.sym} 4480 0 0 0 {name=lMOF3g lab=ENB}
C {devices/lab_pin.sym} 4520 30 0 1 {name=lMOF3s lab=VSS}
C {devices/lab_pin.sym} 4520 0 0 1 {name=lMOF3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 0 0 0 {name=MN2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MN2: one unit of MN0 (4/2): 25 uA from the PBC diode} 4940 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=lMN2t lab=PBC}
C {devices/lab_pin.sym} 4880 0 0 0 {name=lMN2g lab=IREF}
C {devices/lab_pin.sym} 4920 30 0 1 {name=lMN2s lab=VSS}
C {devices/lab_pin.sym} 4920 0 0 1 {name=lMN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -300 0 0 {name=MPD2 L=0.5 W=4 nf=1 mult=10 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPD2: PBC diode, 10 units of 4/0.5 at 2.5 uA a unit: |VGS| - |VT| about 0.1 V, the low-overdrive
gate line of MPC alone} 4940 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4920 -330 0 1 {name=lMPD2t lab=VDD}
C {devices/lab_pin.sym} 4880 -300 0 0 {name=lMPD2g lab=PBC}
C {devices/lab_pin.sym} 4920 -270 0 1 {name=lMPD2s lab=PBC}
C {devices/lab_pin.sym} 4920 -300 0 1 {name=lMPD2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -500 0 0 {name=MOFP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOFP2: EN low: PBC to VDD} 5240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5220 -530 0 1 {name=lMOFP2t lab=VDD}
C {devices/lab_pin.sym} 5180 -500 0 0 {name=lMOFP2g lab=EN}
C {devices/lab_pin.sym} 5220 -470 0 1 {name=lMOFP2s lab=PBC}
C {devices/lab_pin.sym} 5220 -500 0 1 {name=lMOFP2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -500 0 0 {name=MPK L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPK: VBK, the supply of funl_bank's three VDD/2 dividers (30 to 40 uA), on with EN high (its gate is ENB);
4/0.15 drops about 25 mV at 40 uA, 12 mV on the off drains. EN low: the dividers let go, X falls to VSS.} 5540 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5520 -530 0 1 {name=lMPKt lab=VDD}
C {devices/lab_pin.sym} 5480 -500 0 0 {name=lMPKg lab=ENB}
C {devices/lab_pin.sym} 5520 -470 0 1 {name=lMPKs lab=VBK}
C {devices/lab_pin.sym} 5520 -500 0 1 {name=lMPKb lab=VDD}
