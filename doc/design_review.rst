Funl review table
=================

One table for the three reviews held on Funl: the Funl design review of the architecture plan (R1 to R12), its
second review of the plan (cases 1 to 5), and the Funl design review of the first landed circuit (S1 to S10).
Each finding has its failing case in brief, its severity, the fix in this design or the reason there is none,
the test, row or run that covers it, and its state. Severity: S1 to S10 and R12 as their reviews graded them;
for R1 to R11 and the five cases, which were given none, the project's grading: *serious* where the failing
case misses a locked row or loses the trim, *moderate* where it costs margin or a procedure, *minor* otherwise.

Figures name their run. **Run C11** is `bash .ci/run` on a clean clone of commit 6749d46 (2026-12-24, 18:11 to 18:30 UTC, 1117 s),
after detcomp was made to measure the macro's own comparator; every row but detector_step gave the same figure as
**run C8**, `bash .ci/run` on a clean clone of commit c935c5b (2026-12-24 (15:10 to 15:47 UTC)), after the
model, the logic bench, the flow and the datasheet were built; where a state names C8 or C11 it is that run. **Run C6** is `bash .ci/run` (``make test``, then ``signoff run`` on each
configuration) on a clean clone of commit f3821b1, 2026-12-24 (07:29 to 07:53 UTC), with an empty HOME: every bench simulates the
three drawn leaves (funl_esd, funl_core, funl_bank) as their extraction, with the package's bondwires on every
pin (benches/board.spice). Rows named here are the specification's (locked) or the project's own in
signoff/funl.toml; what stands open is on signoff/pending with its reason, under the key named.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 20 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - state
   * - R1
     - Drain swing against gain and P1dB: a 10 nH drain coil puts 4.6 kohm at D; at -22 dBm D would swing
       1.4 V against 1.1 V of headroom.
     - serious
     - Ld 1.75 nH at Q 12; the C1/C2 divider puts the 50 ohm port at about 580 ohm at D (loaded Q near 9);
       VCAS from its own low-overdrive feed (S6).
     - p1db row (the model); the R10 record; s21 row
     - p1db met in C8 (model: -19.58 dBm worst, ff_cold). The R10 record (doc/records/r10_p1db.md, commit 5a8fd28):
       the transistors' P1dB -17.72 dBm at ss_cold and -17.94 dBm at ff_cold. S21 at the best code is still
       18.50 dB at ss_cold and 18.44 dB at ff_cold, above the 17 dB budget ceiling (pending: gain_ceiling).
   * - R2
     - VDD decoupling inside the tank: 10 pF behind the 1 nH bond moves the tank 8.7% and closes a loop
       through the gate-tied clamp.
     - serious
     - funl_decap, a leaf of its own at Ld's return: 300 pF with a damping branch (2 ohm, 151 pF) across the
       bond resonance; the VDD bond in every bench; the strap between them estimated at 0.1 nH (S5).
     - stability row (mu, all codes, 0.1 to 6 GHz); ring_down row (S2); function rows; the strap record
     - met in C6 (least mu 1.0029, ff_cold; ring-down -112.0 dB or lower; function rows at every corner).
   * - R3
     - Detector overdriven from the drain: 0.12 to 0.4 V on its gate, DET below the comparator's range, every
       comparison a tie.
     - serious
     - funl_det takes RFOUT through Cc.
     - detcomp (DETI level and step at every corner); search row
     - met in C6: the search lost 0 dB at every corner.
   * - R4
     - Detector step falls with gain and heat, to about 8 mV/dB at ss_hot against a 12 mV offset.
     - serious
     - funl_det sized for ss_hot; step budget 15 mV/dB there.
     - detector_step row (30 samples, four corners); crossings record
     - row met in C6 (mean +/- 3 sigma within -0.33 and +0.35 of a step, at ss_hot; the mean step there 19.3 mV/dB)
       and in C11 with the designed offset of S7 and the macro's own comparator (0.05 to 0.67 of a step at ss_hot). The budget is missed at one crossing (12.9 mV/dB, ss_hot with res and cap low;
       pending: detector_step_crossing).
   * - R5
     - Comparator offset budget: a 4/0.5 pair gives 4 mV sigma alone.
     - serious
     - funl_cmp's input pair W L >= 8 um2; preamp loads 90 kohm.
     - detector_step row
     - met in C6, as R4.
   * - R6
     - Sample tracking and the DET pin: 1 pF on the detector's RC node tracks in 50 to 110 ns against a 20 ns
       window; the search ends a code late.
     - serious
     - Two followers in funl_det drive DETI and the DET pin apart; 16 TCLK cycles a code, 13 of tracking for
       code 0 and 3 for a better code.
     - trim bench with 2 pF on DET; search row
     - met in C6: loss 0 dB at every corner.
   * - R7
     - Sample and crossbar switches off at ss_cold and 1.62 V.
     - serious
     - funl_sh's switches sized for the DETI range at ss_cold.
     - search row at ss_cold; sh_track at the slow-cold crossing (crossings record)
     - met in C6 (ss_cold ended on its best code, loss 0 dB); sh_track at every crossing of the record (no row of its own): the first track within 0.007 mV.
   * - R8
     - Tie rule: re-sampling on a tie walks the reference down the far slope (4.2 dB lost at ss_hot).
     - serious
     - Every code compared with the held best; sampled only on a decided better; the end on a decided worse
       or after code 7.
     - Icarus tests/rtl/tb_search.sv (peak at each code and half-code, loaded Q 8 and 10, tone -31 to -29
       dBm, offset -1, 0, +1 step); make record-r8
     - met in C8: the Verilator bench around the model (benches/logic: offset +/-1 step, loaded Q 8 and 10,
       tones -33, -31 and -27 dBm, the peak at each code and half-code) 47 cases, 0 failures; the tie fault
       (tests/faults/tie_resample.patch) caught by it. The record on the worst detcomp seed
       (doc/records/r8.md, commit 436e8b3, detcomp measuring the macro's own comparator in place, 120 samples):
       seed 6 at ss_hot, offset 10.91 mV = 0.588 step; its trim search chose code 1, 0 dB from the best.
   * - R9
     - S11 bounds: R'S 27 ohm with the input resonance 3.5% off gives -7.0 dB; R'S sags at ss_hot.
     - serious
     - Ls 0.26 nH on chip with VSSI's three bondwires (0.59 nH in all); M1 144 um with MCX setting Ct;
       RG 8.2 ohm (S10); input recentred for RFIN's capacitance +/-40 fF (S3).
     - s11 row (worst over codes and the band, four corners); s11_rfin_low, s11_rfin_high
     - met in C6 (worst -15.44 dB). R'S at f0 is 48 to 58 ohm at code 3, above the review's 31 to 36 ohm budget
       (pending: rs_prime); the match is better for it, not worse.
   * - R10
     - Model P1dB never compared with the transistors.
     - serious
     - A make target recording transistor transients at -22 dBm at ss_cold and ff_cold against the model.
     - that record
     - met: make record-r10 (doc/records/r10_p1db.md, commit 5a8fd28): transistors -17.72 / -17.94 dBm at
       ss_cold / ff_cold against the model's -19.07 / -19.58 dBm; the model is the more pessimistic.
   * - R11
     - ENCAL, reset and power-up lose the trim (CODE back to 4 after ENCAL falls).
     - serious
     - RST_N clears the active flag asynchronously and CODE = TC while it is clear; ENCAL low after DONE
       freezes CODE and DONE.
     - Icarus tb_reset (TCLK stopped), tb_encal, tb_encal_reset; the trim bench lowers ENCAL after DONE and
       fails if CODE moves; function rows
     - met in C6 (logic tests; CODE held after ENCAL fell at every corner).
   * - R12
     - Bank range short of the spread plus a spare step (12.5% against 16.8%).
     - minor
     - Bank of 1, 2 and 4 units with their off switches counted, drawn.
     - funl_bank's tuning row (signoff/funl_bank.toml, >= 17%); sp's S21 per code; crossings record
     - met in C6 (tuning 17.52% or more; best codes 3 at tt, 1 at ss_hot and ss_cold, 6 at ff_cold, where code 7 is 0.02 dB lower). At the crossing ff_cold with the coils' loss
       18% low the best code is 7, the bank's end (pending: bank_spare_step).
   * - case 1
     - The stored code needs the test clock: with a synchronous load, CODE keeps its power-up value while
       TCLK is stopped.
     - serious
     - RST_N clears an "active or done" flag asynchronously; while it is clear CODE is TC combinationally.
     - Icarus tb_reset: power-up with TC = 5, ENCAL low, TCLK stopped low and high; RST_N pulsed; CODE = 5 and
       DONE = 0 required
     - met in C6.
   * - case 2
     - The search can start while the input's DC block still charges (RB Cdc = 1 us): code 0 sampled with M1
       off.
     - moderate
     - The trim procedure holds RST_N low at least 10 RB Cdc = 10 us after EN, supply and tone; the logic
       waits 16 cycles after release.
     - the trim bench's EN-step run at tt and ss_hot (EN stepped from low, RST_N held 10 us, then the
       search); rows en_step_function and en_step_search
     - met in C6: the tone gains 16.51 dB (tt) and 14.60 dB (ss_hot) after the search, loss 0 dB, DONE 1.99 and 1.35 us
       after RST_N's release.
   * - case 3
     - No bench holds the production code over temperature and supply.
     - moderate
     - The trim bench also searches at 27 C and 1.8 V with the corner's process and res/cap, applies that code
       through TC at the corner, and reports the worse of the two in s21 and search.
     - trim bench (code_nominal, s21_stored_db, loss_stored_db); rows s21, search and function_stored
     - met in C6: the nominal search chose the corner's own code at every corner; function_stored 14.60 dB
       worst (ss_hot), loss 0 dB.
   * - case 4
     - The compression budget used a transconductance 2.5 times too low; the drain current would swing past
       I_D at -22 dBm.
     - serious
     - M1 144 um at about 6.5 mA, MCX restoring Ct; the divider holds D near 580 ohm.
     - p1db row (the model); R10 record
     - met in C8 (p1db -19.58 dBm worst, model) and by the R10 record (transistors -17.94 dBm worst).
   * - case 5
     - Raising ENCAL after reset had no agreed result.
     - minor
     - ENCAL low before DONE aborts (CODE back to TC, DONE low); ENCAL rising with DONE low restarts from code
       0; after DONE, ENCAL changes nothing.
     - Icarus tb_encal (an abort at every cycle of a search, each followed by a restart), tb_encal_reset
     - met in C6.
   * - S1
     - One shared ground inductance: mu 0.87 to 0.95, \|S22\| above 1, with VSS through 0.3 to 1 nH.
     - serious
     - Pins VSSI (Ls's return, the pad and clamps, RB, M1's, MCX's and M2's bodies, CVC) and VSS (the rest),
       VSSI through 3 and VSS through 4 bondwires of 1 nH at Q 30 in every bench; a 9 ohm, 5 pF snubber from
       VSSI to VSS in funl_esd (Funl design notes, 34 and 35).
     - stability row with the bonds; make record-mu20 (the stability record, 0.1 to 20 GHz, every corner); s21, s11
       rows
     - met in C6 (least mu 1.0029, ff_cold); record: least mu 1.0029 to 1.0046, at 0.1 GHz at every corner.
   * - S2
     - The stability figure is a lossless-limit value and cannot see loops inside the two-port.
     - serious
     - Kept the row; added a kick bench (a 50 mV supply step, no tone) and the trim transient's RFOUT
       residual after the tone fit.
     - rows ring_down (kick.ring_decay_db <= -40 dB) and rfout_residual (<= -40 dBc) at every corner
     - met in C6 (ring-down -112.0 dB or lower; residual -66.4 dBc or lower).
   * - S3
     - About 25 fF of margin on RFIN's capacitance before the pad was drawn.
     - serious
     - Input recentred (MCX 7 um); the drawn pad's extraction replaces its estimate.
     - rows s11_rfin_low and s11_rfin_high (RFIN -40 and +40 fF) at every corner
     - met in C6 (worst -9.40 dB, ff_cold with -40 fF; -9.44 dB, ss_hot with +40 fF).
   * - S4
     - The coils' loss had no temperature coefficient.
     - serious
     - Ld and Ls at Q 12 at 27 C with the thick metal's coefficients (tc1 3.5e-3, tc2 -7.5e-7); the metal's
       +/-18% sheet spread as coil_k in the crossings record; M1 and M2 widened to win the gain back.
     - s21, nf and function rows at ss_hot and ff_cold; crossings record
     - met in C6 (S21 after trim 14.63 dB or more). The aim of 14 dB after trim at every crossing is missed at one (13.63 dB,
       ss_hot with the coils 18% lossier; pending: gain_aim_crossing).
   * - S5
     - The drawn core must hold every device of funl_core, and the decoupling's strap was not drawn.
     - serious
     - funl_core holds M1, MCX, M2, C1, C2, CVC, drawn in layout/funl_core.tcl; the decoupling is the leaf
       funl_decap; the top carries an estimated 0.1 nH strap.
     - LVS of funl_core (signoff/funl_core.toml) and its planted fault; make record-strap (sp at ss_hot,
       strap doubled)
     - met in C6 (funl_core, funl_esd, funl_bank: DRC, LVS and their row); record: the doubled strap moves the
       best code from 1 to 0 at ss_hot (14.81 dB at code 0).
   * - S6
     - The cascode bias runs out of headroom at 1.62 V (0.13 V across its feed at ss_hot).
     - moderate
     - VCAS's feed on its own low-overdrive gate line (PBC), RC 13.3 kohm, M2 144 um.
     - power bench prints vcas_v and vds1_v at every corner; crossings record
     - power in C6 (tt only, where the power row bounds it): VCAS 1.342 V, M1's VDS 0.412 V. The crossings
       record (its reference runs at the four locked corners, and the crossings): VCAS 1.426 V at ss_hot, 0.19 V
       below VDD across the feed; M1's VDS 0.364 to 0.456 V.
   * - S7
     - A search that decides nothing ends on code 0 with DONE high.
     - moderate
     - The search ends on TC with DONE low when no comparison was decided.
     - a logic-bench case and a trim transient with no tone
     - met in C8: the logic's S7 rule (tests/rtl/tb_s7.sv, the logic bench's no-tone case) and the trim
       transient with no tone at tt (rows s7_no_tone_code, s7_no_tone_done: CODE stayed TC = 5, DONE low). On
       transistors it first failed: a nominal comparator has no offset, so the sample's pedestal was decided;
       funl_cmp now has a designed offset of 4.8 to 7.6 mV, a dead band (design notes). A part whose random
       offset cancels it can still decide (pending: s7_dead_band).
   * - S8
     - M2 and the off bank switches see VDD plus the drain swing at -22 dBm (about 2.5 V).
     - moderate
     - The peak device voltages go into the -22 dBm record; the datasheet states the maximum input level.
     - R10 record; datasheet
     - recorded (doc/records/r10_p1db.md) and stated in the datasheet: at -22 dBm the off bank switches see
       2.22 V (ss_cold) and 2.55 V (ff_cold), M2 2.19 V; over the 1.8 V devices' range at ff_cold even at
       -40 dBm (pending: s8_device_voltage).
   * - S9
     - DETI follows VDD one for one while the sample holds.
     - minor
     - The trim procedure states the supply stability the search needs.
     - the datasheet's trim procedure
     - written: the datasheet's trim procedure asks for VDD within 3 mV peak to peak during the search.
   * - S10
     - NF leaves out M1's gate resistance.
     - minor
     - RG 8.2 ohm beside M1 in spice/funl_analog.spice, with its reason (48 fingers contacted at one end, and
       the gate bars).
     - nf row (RG is in every bench)
     - met in C6 (NF 2.04 dB worst, ss_hot).
