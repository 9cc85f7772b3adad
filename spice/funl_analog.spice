* funl_analog: the analog top of the Funl LNA macro (hand-written SPICE).
* Pins: VDD VSS RFIN RFOUT DET IREF EN ENCAL BT0 BT1 BT2 BT3 B0 B1 B2 SAMPLE SWAP STROBE CMP
* The leaves are xschem schematics (build/xschem/*.spice); signoff supplies them and the kit cells.
* Ld and Ls are lumped coils (Q 12 at f0, a series loss resistor), outside the drawn core. Nets that are not
* drawn yet carry estimated wire loads (cw_*), to be replaced by extraction once drawn.
* f0 = 1.2276 GHz, w0 = 7.7133e9 rad/s.
.subckt funl_analog VDD VSS RFIN RFOUT DET IREF EN ENCAL BT0 BT1 BT2 BT3 B0 B1 B2 SAMPLE SWAP STROBE CMP

* ---- RF path ----
xesd  RFIN VDD VSS funl_esd
* RB 10 kohm (res_high_po, 55 squares at 0.69 um): bias feed to M1's gate, well above Req 162 ohm so that its
* noise current costs < 0.1 dB; RB x Cdc = 1 us sets the settling time after EN (trim procedure).
xrb   VG RFIN VSS sky130_fd_pr__res_high_po W=0.69 L=19.1 mult=1 m=1
xcore RFIN S D RFOUT VCAS VDD VSS funl_core
* Ls 0.72 nH (Q 12: 0.46 ohm): Rin = gm Ls / Ct at the gate plane maps to R'S 37 ohm at the antenna port at tt
* (32 at ss_hot, where gm is lowest).
lls   S s_l 0.72n
rls   s_l VSS 0.46
* Ld 2 nH (Q 12: 1.29 ohm): w0 Ld = 15.4 ohm, 185 ohm in parallel at f0; with the divider's 580 ohm the
* tank's loaded Q is about 9 and the load at D stays under 900 ohm (review R1).
lld   VDD d_l 2n
rld   d_l D 1.29
xbank D B0A B1A B2A VDD VSS funl_bank
xbias IREF EN BT0 BT1 BT2 BT3 VG VCAS VBD VDD VSS funl_bias

* ---- detector, sample and comparator (the trim loop) ----
xdet  RFOUT VBD ENCAL DETI DET VDD VSS funl_det
xsh   DETI SAMPLEA SAMPLEB SMP VDD VSS funl_sh
xcmp  DETI SMP SWAPA STROBEA CMPA VDD VSS funl_cmp

* ---- kit buffers between the logic and the analog (sky130_fd_sc_hd, as transistors) ----
* buf_2 for the bank's switch gates (0.1 to 0.4 pF of gate each, static during a code);
xbb0  B0 VSS VSS VDD VDD B0A sky130_fd_sc_hd__buf_2
xbb1  B1 VSS VSS VDD VDD B1A sky130_fd_sc_hd__buf_2
xbb2  B2 VSS VSS VDD VDD B2A sky130_fd_sc_hd__buf_2
* the sample switch and its complement, the crossbar select, the comparator clock;
xbsa  SAMPLE VSS VSS VDD VDD SAMPLEA sky130_fd_sc_hd__buf_2
xisa  SAMPLE VSS VSS VDD VDD SAMPLEB sky130_fd_sc_hd__inv_2
xbsw  SWAP VSS VSS VDD VDD SWAPA sky130_fd_sc_hd__buf_2
xbst  STROBE VSS VSS VDD VDD STROBEA sky130_fd_sc_hd__buf_2
* and the comparator's decision back to the logic.
xbcm  CMPA VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_2

* ---- estimated wire loads of undrawn nets (about 0.1 fF/um of route) ----
cw_rfin   RFIN  VSS 15f
cw_d      D     VSS 20f
cw_s      S     VSS 10f
cw_rfout  RFOUT VSS 20f
cw_vg     VG    VSS 10f
cw_deti   DETI  VSS 10f
cw_smp    SMP   VSS 5f
cw_det    DET   VSS 20f
cw_b0     B0A   VSS 10f
cw_b1     B1A   VSS 10f
cw_b2     B2A   VSS 10f
cw_sa     SAMPLEA VSS 5f
cw_sb     SAMPLEB VSS 5f
cw_sw     SWAPA VSS 5f
cw_st     STROBEA VSS 5f
cw_cmp    CMPA  VSS 5f
.ends funl_analog
