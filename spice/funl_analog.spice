* funl_analog: the analog top of the Funl LNA macro (hand-written SPICE).
* Pins: VDD VSS VSSI RFIN RFOUT DET IREF EN ENCAL BT0 BT1 BT2 BT3 B0 B1 B2 SAMPLE SWAP STROBE CMP
* Two ground pins (review S1): VSSI returns the input loop alone (Ls, the pad and clamps, RB, the bodies of M1,
* MCX and M2, and CVC, M2's gate decoupling); VSS returns the output (C2, the bank, the decoupling) and every other block. Each is bonded to the
* board on its own (benches/board.spice); funl_esd clamps one to the other.
* The leaves are xschem schematics (build/xschem/*.spice); signoff supplies them and the kit cells.
* Ld and Ls are lumped coils (Q 12 at f0 at 27 C, a series loss resistor with the thick metal's temperature
* coefficient), outside the drawn core. Nets that are not drawn carry estimated wire loads (cw_*).
* f0 = 1.2276 GHz, w0 = 7.7133e9 rad/s.
.subckt funl_analog VDD VSS VSSI RFIN RFOUT DET IREF EN ENCAL BT0 BT1 BT2 BT3 B0 B1 B2 SAMPLE SWAP STROBE CMP
+ params: kstrap=1

* ---- RF path ----
xesd  RFIN VDD VSSI VSS funl_esd
* RB 10 kohm (res_high_po, 55 squares at 0.69 um): bias feed to M1's gate, well above Req 162 ohm so that its
* noise current costs < 0.1 dB; RB x Cdc = 1 us sets the settling time after EN (trim procedure).
xrb   VG RFIN VSSI sky130_fd_pr__res_high_po W=0.69 L=19.1 mult=1 m=1
* RG: M1's gate resistance, an estimate (review S10; Magic extracts capacitance only): 48 fingers of 3 um at
* L 0.15, poly 48 ohm/sq, each contacted at one end (R/3 distributed): 320 ohm a finger, 6.7 ohm in all; and the
* drawn G bars (0.5 um met1 in funl_core), about 1.5 ohm: 8.2 ohm. MCX's gate sits behind it too (its own
* finger of 7 um at L 0.5, 14 squares contacted at one end, adds about 220 ohm in series with about 30 fF,
* left out: a Q near 19 on that small part of Ct).
rg    RFIN G 8.2
xcore G S D RFOUT VCAS VSSI VSS funl_core
* Ls: the degeneration is this on-chip coil plus VSSI's bondwires (3 x 1 nH in parallel, 0.33 nH, in the
* benches): 0.26 + 0.33 = 0.59 nH; Rin = gm Ls / Ct at the gate plane maps to R'S of 48 to 58 ohm at the
* antenna port at code 3 over the corners (sp, run C5). Q 12 at 27 C (0.16 ohm), with the thick metal's
* temperature coefficient (review S4).
lls   S s_l 0.26n
rls   s_l VSSI 0.16 tc1=3.5e-3 tc2=-7.5e-7
* Ld 1.75 nH (Q 12 at 27 C: 1.12 ohm, with the thick metal's temperature coefficient), 1.85 nH with the strap
* to funl_decap: w0 L = 14.3 ohm, 171 ohm in parallel at f0; with the divider's 580 ohm the tank's loaded Q is
* about 9 and the load at D stays under 900 ohm (review R1). The value centres the tank on the extracted core
* (the drawn bank and divider add about 0.7 pF at D) between codes 3 and 4 at tt.
lld   VDD d_l 1.75n
rld   d_l D 1.12 tc1=3.5e-3 tc2=-7.5e-7
* funl_decap against Ld's return; between them an estimated strap (about 100 um of wide top metal: 0.1 nH,
* 0.05 ohm), which adds to Ld (review S5); kstrap scales it (1 in the product; the strap record doubles it).
lstr  VDD vdc_l {0.1n*kstrap}
rstr  vdc_l VDC {0.05*kstrap}
xdec  VDC VSS funl_decap
xbank D B0A B1A B2A VDD VSS funl_bank
xbias IREF EN BT0 BT1 BT2 BT3 VG VCAS VBD VDD VSS funl_bias

* ---- detector, sample and comparator (the trim loop) ----
* DETR: funl_det's replica chain with no tone, the bottom plate of funl_sh's C_H, so that the held sample rides
* on VDD as DETI does and a ripple on VDD is not read as a gain change (sh_supply).
xdet  RFOUT VBD ENCAL DETI DET DETR VDD VSS funl_det
xsh   DETI SAMPLEA SAMPLEB SMP DETR VDD VSS funl_sh
xcmp  DETI SMP SWAPA STROBEA ENCAL CMPA VDD VSS funl_cmp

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
* RFIN, G, S, D and the bank's gate lines are drawn (funl_esd, funl_core, funl_bank): their wiring is extracted.
cw_rfout  RFOUT VSS 20f
cw_vg     VG    VSS 10f
cw_deti   DETI  VSS 10f
cw_smp    SMP   VSS 5f
cw_detr   DETR  VSS 10f
cw_det    DET   VSS 20f
cw_sa     SAMPLEA VSS 5f
cw_sb     SAMPLEB VSS 5f
cw_sw     SWAPA VSS 5f
cw_st     STROBEA VSS 5f
cw_cmp    CMPA  VSS 5f
.ends funl_analog
