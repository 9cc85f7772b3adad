* funl_analog: the analog top of the Funl LNA macro (hand-written SPICE).
* Pins: VDD VSS VSSI RFIN RFOUT DET IREF EN ENCAL BT0 BT1 BT2 BT3 B0 B1 B2 SAMPLE SWAP STROBE CMP LP
* LP (static, high: the low-power mode) goes to funl_bias alone, which halves the replica ratio.
* Two ground pins (review S1): VSSI returns the input loop alone (Ls, the pad and clamps, RB, the bodies of M1,
* MCX and M2, and CVC, M2's gate decoupling); VSS returns the output (C2, the bank, the decoupling) and every other block. Each is bonded to the
* board on its own (benches/board.spice); funl_esd clamps one to the other.
* The leaves are xschem schematics (build/xschem/*.spice); signoff supplies them and the kit cells.
* Ld and Ls are lumped coils (Q 12 at f0 at 27 C, a series loss resistor with the thick metal's temperature
* coefficient), outside the drawn core. Nets that are not drawn carry estimated wire loads (cw_*).
* f0 = 1.2276 GHz, w0 = 7.7133e9 rad/s.
.subckt funl_analog VDD VSS VSSI RFIN RFOUT DET IREF EN ENCAL BT0 BT1 BT2 BT3 B0 B1 B2 SAMPLE SWAP STROBE CMP LP
+ params: kstrap=1

* ---- RF path ----
xesd  RFIN VDD VSSI VSS funl_esd
* RB 40 kohm (res_high_po, L 83.8 at W 0.69): bias feed to M1's gate. It hangs on RFIN, where the gate coil
* transforms the 50 ohm source up to about 1.2 kohm in parallel, so its loss is about that ratio: with the rest of
* the circuit as it is, 10 kohm gives R'S 43.8 ohm against 38.2, S21 0.52 dB lower at code 3 and NF 1.72 dB against
* 1.32 dB (sp and nf at tt, extracted core, scratch runs of 2026-12-25). RB x Cdc = 1 us (the board's Cdc is 25 pF)
* sets the settling time after EN (trim procedure).
xrb   VG RFIN VSSI sky130_fd_pr__res_high_po W=0.69 L=83.8 mult=1 m=1
* RG: M1's gate resistance, an estimate (review S10; Magic extracts capacitance only): 48 fingers of 2.25 um at
* L 0.15, poly 48 ohm/sq, each contacted at one end (R/3 distributed): 240 ohm a finger, 5.0 ohm in all; and the
* drawn G bars (0.5 um met1 in funl_core), about 1.5 ohm: 6.5 ohm. MCX's gate sits behind it too (5 fingers of
* 4.3 um at L 0.5, 8.6 squares each contacted at one end: about 28 ohm in series with about 90 fF, left out: a
* Q near 50 on that part of Ct).
rg    RFIN G 6.5
xcore G S D RFOUT VCAS VSSI VSS funl_core
* Ls: the degeneration is this on-chip coil plus VSSI's bondwires (3 x 1 nH in parallel, 0.33 nH, in the
* benches): 0.20 + 0.33 = 0.53 nH. R'S at the antenna port at the stored code is 34 to 43 ohm over the corners
* (sp, extracted core): gm Ls / Ct is a small part of it (the on-chip coil from 0.26 to 0.12 nH took R'S from
* 50.3 to 46.1 ohm at tt, code 3, on the circuit of before); the rest is RG, RB, the pad's loss, and the corner
* spread of Req (Cp) and of gm. 0.20 nH is the least that keeps S11 <= -8 dB with RFIN's capacitance 40 fF
* above its value at ss_hot, where R'S is lowest (the rows s11_rfin_low and s11_rfin_high). Q 12 at 27 C
* (0.129 ohm), with the thick metal's temperature coefficient (review S4).
lls   S s_l 0.20n
rls   s_l VSSI 0.129 tc1=3.5e-3 tc2=-7.5e-7
* Ld 1.88 nH (Q 12 at 27 C: 1.21 ohm, with the thick metal's temperature coefficient), 1.98 nH with the strap
* to funl_decap: w0 L = 15.3 ohm, 174 ohm in parallel at f0 from the coil's loss; the divider (C2/C1 = 9/5)
* puts the 50 ohm load at D as 50 x 2.8^2 = 392 ohm, so the tank's loaded Q is 7.5 at tt and 8.7 to 8.9 at the
* cold corners (model bench) and the load at D stays under 900 ohm (review R1). The divider's ratio is lower than
* the 3.4 of before (580 ohm at D) so that the load takes a larger share against the coil's loss: the coil's
* temperature coefficient moves S21 less from 105 C to -40 C. The value centres the tank on the extracted core
* between codes 3 and 4 at tt.
lld   VDD d_l 1.88n
rld   d_l D 1.21 tc1=3.5e-3 tc2=-7.5e-7
* funl_decap against Ld's return; between them an estimated strap (about 100 um of wide top metal: 0.1 nH,
* 0.05 ohm), which adds to Ld (review S5); kstrap scales it (1 in the product; the strap record doubles it).
lstr  VDD vdc_l {0.1n*kstrap}
rstr  vdc_l VDC {0.05*kstrap}
xdec  VDC VSS funl_decap
* funl_clamp: the RC-triggered supply clamp between VDD and VSS at the VDD pad (reviews C2, C5). A strike on VDD
* ends in it, and so does a positive strike on RFIN: MP1's diode (funl_esd) into VDD, the clamp into VSS, funl_esd's
* DD into VSSI. The bus from funl_esd's VDD to the clamp is not in this netlist (an estimate of its drop belongs
* with the strike figures, which are estimates).
xclamp VDD VSS funl_clamp
* funl_bank's VDD pin feeds only its three VDD/2 dividers of the off switches' drains (30 to 40 uA); it takes VBK,
* which funl_bias's MPK lets go with EN low (the power-down current).
xbank D B0A B1A B2A VBK VSS funl_bank
xbias IREF EN BT0 BT1 BT2 BT3 VG VCAS VBD VDD VSS VBK LP funl_bias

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
