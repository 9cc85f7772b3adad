v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {funl_decap: VDD decoupling at Ld's return, with a damping branch} -400 -520 0 0 0.6 0.6 {}
T {Ports: VDD VSS. Placed against the return of the drain coil Ld (review R2, S5); funl_analog carries the
estimated strap inductance between Ld's return and this cell. Held out of funl_core so that the drawn core holds
every device it lists, and the strap is a stated estimate, not a missing wire.} -400 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -330 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CDEC W=30 L=30 MF=167 model=cap_mim_m3_1 spiceprefix=X}
T {CDEC: 167 units (300 pF) at Ld's return: |Z_VDD(f0)| 0.43 ohm behind the 1 nH bond (review R2).} 40 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RDMP W=24 L=1 mult=1 model=res_generic_po spiceprefix=X}
T {RDMP + CDMP: damping branch across the bond-CDEC resonance (290 MHz, Z0 = sqrt(1n/300p) = 1.8 ohm):
RDMP 2 ohm (24 squares of poly wide) in series with CDMP 84 units (151 pF).} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l4 lab=NDMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CDMP W=30 L=30 MF=84 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l5 lab=NDMP}
C {devices/lab_pin.sym} 0 230 0 1 {name=l6 lab=VSS}
