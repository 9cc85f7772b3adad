v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_esd: RF input pad with its ESD clamps} -300 -460 0 0 0.6 0.6 {}
T {Ports: PAD VDD VSSI VSS. VSSI is the input's own ground pin (Ls's return, the pad, the clamps, M1's body; review S1),
VSS the ground of the output and the rest; each is bonded on its own. The cell's substrate is VSSI.
The pad is drawn (layout/funl_core.tcl): a 60 x 60 um met5 plate with a 54 x 54 um passivation opening. Its
capacitance comes from extraction, and no ideal capacitor stands in for it here. PAD's total (pad + clamps) sets
the input match (Req, Leq), which holds only +/- 40 fF around its centre (review S3).} -300 -410 0 0 0.3 0.3 {}
C {devices/iopin.sym} -280 -300 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} -280 -270 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -280 -240 0 0 {name=p3 lab=VSSI}
C {devices/iopin.sym} -280 -210 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.18 W=140 nf=28 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MN1 grounded-gate clamp to VSSI: 140 um (28 x 5 um) at L 0.18 (HBM-class width), off below ~ -6 dBm at the pad;
PAD on the 14 inner drains, VSSI on the 15 sources with the gate. L 0.18 above minimum for snapback robustness.} 40 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=PAD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSSI}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSI}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSI}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=0.18 W=140 nf=28 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1 gate-tied clamp to VDD: 140 um (28 x 5 um) at L 0.18, the same width as MN1 so that both
rails take a positive and a negative zap; its n-well is tied to VDD inside the cell.} 340 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=PAD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {Ground-to-ground clamp, back to back: MN2 conducts from VSSI to VSS, MN3 from VSS to VSSI.} -300 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 L=0.18 W=140 nf=28 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MN2 (drain VSS, gate and source VSSI): on when VSS falls a threshold below VSSI, with its drain junction to
the VSSI substrate beside it. 140 um like MN1, since a zap from PAD to the VSS pin goes through MN1 and then
through this pair at the same current. The pair bridges the grounds with 0.34 pF (extracted, tt; most of it MN3's
gate over its VSSI body): 390 ohm at f0 against the 7.7 ohm of a 1 nH bond, so the pins stay apart (S1).} 40 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 lab=VSSI}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 lab=VSSI}
C {devices/lab_pin.sym} 20 300 0 1 {name=l14 lab=VSSI}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN3 L=0.18 W=140 nf=28 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MN3 (drain VSSI, gate and source VSS, body VSSI): on when VSSI falls a threshold below VSS; its body is the
lower terminal then, so no body effect. 140 um, the same current as MN2 the other way.} 340 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 1 {name=l15 lab=VSSI}
C {devices/lab_pin.sym} 280 300 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 320 330 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l18 lab=VSSI}
T {Snubber between the grounds: VSSI - CD - SNB - RD - VSS. At 9-11 GHz the three 1 nH bonds float VSSI and M1's
source current drives it (mu down to -0.54 on the extracted core); 10 ohm and 5 pF in series damp it
(mu above 1.003 to 20 GHz) for about 0.1 dB of S21 at f0. CD's bottom plate is on VSSI, so its plate
capacitance to the (VSSI) substrate is shorted.} 640 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CD W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CD: one 50 x 50 um cap_mim_m3_1, 5.04 pF (+/-11.5% at the cap corners): 3.2 ohm at 10 GHz, under RD,
and 26 ohm at f0, so the snubber loads f0 little. Top plate (m4) on SNB, first in LVS.} 740 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l21 lab=SNB}
C {devices/lab_pin.sym} 700 30 0 1 {name=l22 lab=VSSI}
C {sky130_fd_pr/res_generic_po.sym} 700 200 0 0 {name=RD W=38 L=7.1 model=res_generic_po spiceprefix=X mult=1}
T {RD: n+ poly (48.2 ohm/sq), 38 um wide, 7.1 um long: 9.0 ohm modelled (7.9 to 10.4 over the res corners).
Its 2 x 111 contacts (about 152 ohm each) add about 2.7 ohm that the model leaves out: about 11.7 ohm in all,
both within 20% of the 10 ohm asked for. Wide and short so that the contacts stay a small part.} 740 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 170 0 1 {name=l23 lab=SNB}
C {devices/lab_pin.sym} 700 230 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/diode.sym} 700 400 0 0 {name=DD model=diode_pd2nw_05v5 area=269 perim=864 spiceprefix=X}
T {DD: p+ on VSS in an n-well on VSSI: 4 stripes of 2 x 10 um under RD and 12 of 0.5 x 31.5 um below the VSS bus (in all
269 um2 and 864 um of edge, one device here): the path from VSS to VSSI (review C2). A positive strike on RFIN
against VSSI runs through MP1's diode into VDD, funl_clamp into VSS and then this diode into VSSI, all of 1.33 A;
so does a strike from VSS to VSSI. Sized by its edge, nine times the 96 um of before, which the design review puts
at about 0.1 to 0.2 A; the kit's diode model has no series resistance that limits it at these currents (its
forward current there is set by the edge term: 1.33 A at about 1.0 V at tt, 0.85 V at ss_hot), so the size rests
on that scaling, not on a simulation. Narrow stripes: the area adds only capacitance between the grounds, about
0.29 pF here. DD and DN with 800 um2 each (1.8 pF in all) took mu to 0.95 near 3.7 GHz at ff_cold.} 740 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 370 0 1 {name=l25 lab=VSSI}
C {devices/lab_pin.sym} 700 430 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/diode.sym} 700 600 0 0 {name=DN model=diode_pw2nd_05v5 area=212 perim=864 spiceprefix=X}
T {DN: n+ on VSS in the VSSI substrate, 16 stripes of 0.5 x 26.5 um (212 um2, 864 um of edge, like DD): the path
from VSSI to VSS, for a strike from VSSI to VSS and a negative strike on RFIN against VSS (MN1's drain diode,
then this diode), 1.33 A (review C2). MN2's drain junction (about 20 um2) did this before. About 0.32 pF between
the grounds.} 740 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 570 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 700 630 0 1 {name=l28 lab=VSSI}
