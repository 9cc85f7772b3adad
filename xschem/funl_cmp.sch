v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_cmp: crossbar, resistively loaded preamp, StrongARM latch and NAND SR latch} -400 -1000 0 0 0.6 0.6 {}
T {Ports: INA INB SWAP STROBE ENCAL CMP VDD VSS. INA is DETI (a follower, a few kohm), INB is SMP (the 1.15 pF hold capacitor).
SWAP = 0: INA on the + input (P), INB on the - input (M); SWAP = 1 the reverse. CMP = 1 when P > M.
STROBE high evaluates, low resets; the SR latch keeps the decision while STROBE is low. CMP drives a kit buf_2.
The preamp takes the StrongARM's kickback, so the decision does not depend on the unequal source impedances
of DETI and SMP, and it sets the latch's input level 0.2 to 0.6 V below VDD whatever DETI is (0.85 to 1.65 V).
ENCAL low opens the preamp's tail (MEN): with the search off the comparator draws no static current.} -400 -950 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -760 0 0 {name=p1 lab=INA}
C {devices/ipin.sym} -380 -730 0 0 {name=p2 lab=INB}
C {devices/ipin.sym} -380 -700 0 0 {name=p3 lab=SWAP}
C {devices/ipin.sym} -380 -670 0 0 {name=p4 lab=STROBE}
C {devices/ipin.sym} -380 -655 0 0 {name=p8 lab=ENCAL}
C {devices/opin.sym} -380 -640 0 0 {name=p5 lab=CMP}
C {devices/iopin.sym} -380 -610 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -380 -580 0 0 {name=p7 lab=VSS}
T {Crossbar and its select inverter} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MI1/MI2: SWAP's complement SWB (drives two switch gates)} 40 -670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=SWAP}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=SWB}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 lab=SWB}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=SWAP}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MXAP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MXAP, MXBM (SWAP = 0), MXAM, MXBP (SWAP = 1): pfet_01v8_lvt 1/0.35, on with the gate at 0 V
for inputs >= 1.0 V at ss_cold 1.62 V (review R7); they only charge the preamp gates (no DC current).
Small, so that little channel charge lands on SMP, and the two that switch on one side cancel it} 440 -690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l9 lab=INA}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 lab=SWAP}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l11 lab=P}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=MXBM W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l13 lab=INB}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l14 lab=SWAP}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l15 lab=M}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MXAM W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l17 lab=INA}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l18 lab=SWB}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l19 lab=M}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MXBP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l21 lab=INB}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l22 lab=SWB}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l23 lab=P}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l24 lab=VDD}
T {Preamp (on while ENCAL is high): gain 3.8 at 0.9 V in (ss_hot) to 11 at 1.6 V in (ff_cold)} 1200 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=MA1 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MA1/MA2: input pair, W.L 8 um2 each (2 x 4/1): sigma(dVT) 1.7 mV for the pair (kit: 3.356 mV um per
device). Not larger: the crossbar swaps this pair's input capacitance (40 fF at INA) between DETI and SMP,
so each swap moves SMP 6.7% of DETI - SMP toward DETI; 24/1 gave sigma_os 1.4 mV but 17% a swap} 1240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l25 lab=AN}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l26 lab=P}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l27 lab=S}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MA2 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l29 lab=AP}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l30 lab=M}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l31 lab=S}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=RT W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {RT: 60 kohm tail (no bias port): 4 uA at DETI 0.9 V (ss_hot) to 16 uA at 1.6 V (ff_cold)} 1540 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l33 lab=S}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l34 lab=ST}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -150 0 0 {name=MEN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MEN: the tail's enable, 1/0.15 in series with RT: on at VGS = VDD (about 0.6 kohm) its 4 to 16 uA drop under 10 mV against RT's
0.24 to 0.9 V; ENCAL low leaves the preamp's outputs at VDD through RAN/RAP and the StrongARM reset} 1520 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -180 0 1 {name=l193 lab=ST}
C {devices/lab_pin.sym} 1460 -150 0 0 {name=l194 lab=ENCAL}
C {devices/lab_pin.sym} 1500 -120 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1500 -150 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -700 0 0 {name=RAN W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
T {RAN 90 kohm, RAP 108 kohm (20% more, on purpose): a designed input offset of 4.0 to 7.6 mV at DETI's level
(nominal devices, make cmp-offset at the DETI levels of the crossings record of commit 460e971: tt 6.8, ss_hot 7.6,
ss_cold 4.0, ff_cold 5.6 mV; 7.2, 7.6, 4.8 and 6.0 mV at the levels of the input match of before), a dead band that the two crossbar orders turn into
ties, so that a search with no tone (every difference a sample pedestal under 1.5 mV) decides nothing (review S7);
under 0.4 of the 1 dB step at ss_hot (21 mV at least, run C12). RAN/RAP: outputs 0.2 to 0.6 V below VDD (a good StrongARM input level);
with the 24/1 pair, 60 kohm gave sigma_os 1.76 mV and a 0.7 mV mean at ss_hot, 90 kohm 1.37 mV and 0 (30 seeds)} 1540 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -730 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1500 -670 0 1 {name=l37 lab=AN}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 -700 0 0 {name=RAP W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -730 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2100 -670 0 1 {name=l40 lab=AP}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l41 lab=VSS}
T {StrongARM: O1 falls when AP > AN, that is when P > M} 0 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT: clocked tail, 2/0.15: decision 0.8 to 1.0 ns at ss_cold (10 mV in)} 40 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l42 lab=T}
C {devices/lab_pin.sym} -20 300 0 0 {name=l43 lab=STROBE}
C {devices/lab_pin.sym} 20 330 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M1 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M1/M2: latch input pair, 8/0.5 (2 fingers): its offset, divided by the preamp's gain, is under 0.5 mV} 440 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 70 0 1 {name=l46 lab=X1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l47 lab=AP}
C {devices/lab_pin.sym} 420 130 0 1 {name=l48 lab=T}
C {devices/lab_pin.sym} 420 100 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M2 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 70 0 1 {name=l50 lab=X2}
C {devices/lab_pin.sym} 780 100 0 0 {name=l51 lab=AN}
C {devices/lab_pin.sym} 820 130 0 1 {name=l52 lab=T}
C {devices/lab_pin.sym} 820 100 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M3/M4: cross-coupled nfets, 2/0.5 (L 0.5 for matching)} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l54 lab=O1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l55 lab=O2}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l56 lab=X1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l58 lab=O2}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l59 lab=O1}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l60 lab=X2}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M5/M6: cross-coupled pfets, lvt 2/0.5: pfet_01v8's |VT| near 1.1 V at ss_cold would
leave both outputs hanging at mid-rail at 1.62 V} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l63 lab=O2}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l64 lab=O1}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -100 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l67 lab=O1}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l68 lab=O2}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MR1-MR4: reset pfets, 0.84/0.15: O1, O2, X1, X2 back to VDD within 1 ns of STROBE falling} 1240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l71 lab=STROBE}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l72 lab=O1}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MR2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l75 lab=STROBE}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l76 lab=O2}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MR3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l79 lab=STROBE}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l80 lab=X1}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MR4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l83 lab=STROBE}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l84 lab=X2}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l85 lab=VDD}
T {Output buffers (equal loads on O1 and O2) and the NAND SR latch: CMP = NAND(R1, QB), QB = NAND(R2, CMP)} 0 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MB1AP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MB1AP/MB1AN, MB2AP/MB2AN: first inverters with a low threshold (0.42 p, 1 n):
they ignore the common-mode dip of O1, O2 before regeneration (ff_cold)} 40 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l87 lab=O1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l88 lab=O1B}
C {devices/lab_pin.sym} 20 600 0 1 {name=l89 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB1AN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l90 lab=O1B}
C {devices/lab_pin.sym} -20 800 0 0 {name=l91 lab=O1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MB1BP W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MB1BP/MB1BN, MB2BP/MB2BN: second inverters, 1.68/0.84, drive the NANDs} 440 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l95 lab=O1B}
C {devices/lab_pin.sym} 420 630 0 1 {name=l96 lab=R1}
C {devices/lab_pin.sym} 420 600 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MB1BN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l98 lab=R1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l99 lab=O1B}
C {devices/lab_pin.sym} 420 830 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MB2AP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l103 lab=O2}
C {devices/lab_pin.sym} 820 630 0 1 {name=l104 lab=O2B}
C {devices/lab_pin.sym} 820 600 0 1 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MB2AN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l106 lab=O2B}
C {devices/lab_pin.sym} 780 800 0 0 {name=l107 lab=O2}
C {devices/lab_pin.sym} 820 830 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 820 800 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MB2BP W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l111 lab=O2B}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l112 lab=R2}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MB2BN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l114 lab=R2}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l115 lab=O2B}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MQP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MQP1, MQP2, MQN1, MQN2: NAND for CMP (1/0.15 each); drives the kit buf_2 at the macro's top} 1640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l119 lab=R1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l120 lab=CMP}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l121 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MQP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l123 lab=QB}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l124 lab=CMP}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MQN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l126 lab=CMP}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l127 lab=R1}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l128 lab=QN}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MQN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l130 lab=QN}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l131 lab=QB}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MBP1, MBP2, MBN1, MBN2: NAND for QB, the same sizes} 2440 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l135 lab=R2}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l136 lab=QB}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l137 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MBP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l139 lab=CMP}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l140 lab=QB}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l141 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MBN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l142 lab=QB}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l143 lab=R2}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l144 lab=BN}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MBN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l146 lab=BN}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l147 lab=CMP}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l149 lab=VSS}
