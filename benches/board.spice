* board.spice: the board and the package around the Funl macro, included by every bench deck after
* spice/funl_analog.spice (hand-written).
* The deck drives: p1, the antenna port behind its 50 ohm source resistor; p2, the RF port (its 50 ohm load is
* the deck's); the controls (en encal bt0..bt3 b0..b2 sample swap strobe; tc0..tc2 and tclk rst_n in the trim
* bench). Every bondwire is 1 nH at Q 30 (at f0); parallel wires are lumped as one coil of 1/N nH with no
* mutual coupling counted (wires fanned apart).
* Nodes on the macro's side of the bonds: vdd_c (VDD), vss_c (VSS), vssi_c (VSSI), rfin (RFIN).
.param w0 = 7.7133e9
* bondwires on each ground pin (review S1): VSSI carries Ls's return (its wires are part of the degeneration),
* VSS the output's and the rest
.param nbond_vssi = 3
.param nbond_vss = 4
* the strap between Ld's return and funl_decap at its estimate (kstrap 1; the record of review S5 sets 2)
.param strap_scale = 1
xdut vdd_c vss_c vssi_c rfin rfout det iref en encal bt0 bt1 bt2 bt3 b0 b1 b2 sample swap strobe cmp lp funl_analog
+ kstrap={strap_scale}

* antenna side: the 25 pF DC block (-j5.2 ohm at f0 against the coil's +j262; with RB 40 kohm it keeps RB Cdc at
* 1 us, the settling time the trim procedure allows after EN), the off-chip 33 nH gate coil (Q 30) and RFIN's bondwire
cdc p1 n1 25p
llg n1 n2 33n
rlg n2 n3 {w0*33n/30}
llb n3 n4 1n
rlb n4 rfin {w0*1n/30}
* RF port: RFIN is DC-free behind C1; p2 is the port node
vmo p2 rfout dc 0
* supply through VDD's bondwire; vkick adds a step of kick volts at 20 ns (0 except in the kick bench)
.param kick = 0
vsup vdd_s 0 {vdd}
vkick vdd_b vdd_s pwl(0 0 20n 0 20.1n {kick})
lbd vdd_b vdd_m 1n
rbd vdd_m vdd_c {w0*1n/30}
* ground pins through their bondwires
lbgi 0 vssi_m {1n/nbond_vssi}
rbgi vssi_m vssi_c {w0*1n/30/nbond_vssi}
lbgo 0 vss_m {1n/nbond_vss}
rbgo vss_m vss_c {w0*1n/30/nbond_vss}
* RFIN's capacitance moved by drfin (0 in every bench; the project's rows s11_rfin_low and s11_rfin_high set
* -40 and +40 fF, review S3): the input match must hold with the drawn pad and clamps off their value
.param drfin = 0
cdrfin rfin vssi_c {drfin}
* LP, the low-power mode's static pin: lp = 1 drives it to VDD (0 in every bench but the low-power rows', which
* set it with at = {lp = 1}; the trim bench's mode-change run alters vlp)
.param lp = 0
vlp lp 0 dc {lp*vdd}
* the reference current (100 uA, 1 Mohm source) and a probe and pad on the DET pin (2 pF, review R6)
iref 0 iref 100u
rref iref 0 1meg
cdet det 0 2p
