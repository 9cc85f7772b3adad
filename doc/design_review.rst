Funl review table
=================

One table for the reviews held on Funl: the Funl design review of the architecture plan (R1 to R12), its
second review of the plan (cases 1 to 5), the Funl design review of the first landed circuit (S1 to S10), the
review of the landed macro (T1 to T7) and the review of the plan's extension (C1 to C6).
Each finding has its failing case in brief, its severity, the fix in this design or the reason there is none,
the test, row or run that covers it, and its state. Severity: S1 to S10, R12, T1 to T7 and C1 to C6 as their
reviews graded them;
for R1 to R11 and the five cases, which were given none, the project's grading: *serious* where the failing
case misses a locked row or loses the trim, *moderate* where it costs margin or a procedure, *minor* otherwise.

Figures name their run. **Run C12** is `bash .ci/run` on a clean clone of commit 023bdbe (2026-12-25, 01:57
to 02:15 UTC, exit 0 in 1093 s, on 8 cores, with an empty HOME), after the repairs of the review of the landed
macro (the input match lowered toward the technique, the search's middle of ties, the held sample referred to
DETR); that clone did not sit beside the shared lock, so its lock comparison read N/A. Every row of signoff/funl.toml
was met in C12 at every corner except rs_prime at ff_cold (42.9 ohm; signoff/pending): so a state below that
names an earlier run for a row holds in C12 too, while a record named with its commit was not rerun unless its
state names a commit of 2026-12-25. **Run C11** is `bash .ci/run` on a clean clone of commit 6749d46 (2026-12-24, 18:11 to 18:30 UTC, 1117 s),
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
     - Ld at Q 12 (1.88 nH since T3); the C1/C2 divider (2.8 since T3) puts the 50 ohm port at about 390 ohm
       at D (loaded Q 7.5 at tt, near 9 at the cold corners); VCAS from its own low-overdrive feed (S6).
     - p1db row (the model); the R10 record; s21 row
     - p1db met in C12 (model: -19.38 dBm worst, ff_cold). The R10 record (doc/records/r10_p1db.md, commit b75c351): the
       transistors' P1dB -17.66 dBm at ss_cold and -18.28 dBm at ff_cold. S21 at the best code is 19.1 dB at
       ss_cold and 19.4 dB at ff_cold, above the 17 dB budget ceiling and inside the project's 19.5 dB rows
       (pending: gain_ceiling).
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
     - Ls on chip with VSSI's three bondwires, M1 with MCX setting Ct, RG (S10); input recentred for RFIN's
       capacitance +/-40 fF (S3). Since T3: Ls 0.20 nH (0.53 nH in all), M1 108 um, MCX 21.5 um, RG 6.5 ohm,
       RB 40 kohm.
     - s11 row (worst over codes and the band, four corners); s11_rfin_low, s11_rfin_high
     - met in C12 (worst -12.95 dB). R'S at the best code is 38.2, 33.8, 39.1 and 42.9 ohm at tt, ss_hot, ss_cold and
       ff_cold (it was 48 to 58 ohm); over the project's 40 ohm at ff_cold (T3, C1; pending: rs_prime).
   * - R10
     - Model P1dB never compared with the transistors.
     - serious
     - A make target recording transistor transients at -22 dBm at ss_cold and ff_cold against the model.
     - that record
     - met: make record-r10 (doc/records/r10_p1db.md, commit b75c351): transistors -17.66 / -18.28 dBm at
       ss_cold / ff_cold against the model's -18.69 / -19.38 dBm; the model is the more pessimistic.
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
     - M1 at its current with MCX restoring Ct, the divider holding D's resistance down: since T3 M1 108 um at
       about 5.7 mA, D near 390 ohm.
     - p1db row (the model); R10 record
     - met in C12 (p1db -19.38 dBm worst, ff_cold, model) and by the R10 record (transistors -18.28 dBm worst, commit
       b75c351; at -22 dBm M1's drain current peaks at 10.6 mA, its least 1.2 to 1.5 mA).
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
     - met in C12 (worst -8.16 dB, ff_cold with -40 fF; -8.25 dB, ss_hot with +40 fF).
   * - S4
     - The coils' loss had no temperature coefficient.
     - serious
     - Ld and Ls at Q 12 at 27 C with the thick metal's coefficients (tc1 3.5e-3, tc2 -7.5e-7); the metal's
       +/-18% sheet spread as coil_k in the crossings record; M1 and M2 widened to win the gain back.
     - s21, nf and function rows at ss_hot and ff_cold; crossings record
     - met in C12 (S21 after trim 15.21 dB or more). The aim of 14 dB after trim at every crossing is met
       in the crossings record (make crossings, commit 460e971): 14.30 dB at the best code at ss_hot with the
       coils 18% lossier.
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
     - VCAS's feed on its own low-overdrive gate line (PBC), RC 13.3 kohm; M2 201.6 um at L 0.25 since T3.
     - power bench prints vcas_v and vds1_v at every corner; crossings record
     - power in C12 (tt only, where the power row bounds it): VCAS 1.356 V, M1's VDS 0.389 V. The crossings record (make crossings,
       commit 460e971; its reference runs at the four locked corners, and the crossings): VCAS 1.422 V at
       ss_hot, 0.20 V below VDD across the feed; M1's VDS 0.346 to 0.430 V.
   * - S7
     - A search that decides nothing ends on code 0 with DONE high.
     - moderate
     - The search ends on TC with DONE low when no comparison was decided.
     - a logic-bench case and a trim transient with no tone
     - met in C8: the logic's S7 rule (tests/rtl/tb_s7.sv, the logic bench's no-tone case) and the trim
       transient with no tone at tt (rows s7_no_tone_code, s7_no_tone_done: CODE stayed TC = 5, DONE low). On
       transistors it first failed: a nominal comparator has no offset, so the sample's pedestal was decided;
       funl_cmp now has a designed offset of 4.0 to 7.6 mV, a dead band (design notes). A part whose random
       offset cancels it can still decide (pending: s7_dead_band).
   * - S8
     - M2 and the off bank switches see VDD plus the drain swing at -22 dBm (about 2.5 V).
     - moderate
     - The peak device voltages go into the -22 dBm record; the datasheet states the maximum input level.
     - R10 record; datasheet
     - recorded (doc/records/r10_p1db.md, commit b75c351) and stated in the datasheet: at -22 dBm M2's
       drain-source peaks at 1.74 V (ss_cold) and 2.16 V (ff_cold), over the 1.8 V devices' range at ff_cold
       from about -26 dBm (pending: s8_device_voltage); the off bank switches, biased at VDD/2 since T2, at
       1.34 and 1.51 V.
   * - S9
     - DETI follows VDD one for one while the sample holds.
     - minor
     - The trim procedure states the supply stability the search needs; since T7 the held sample is referred
       to DETR, the detector's replica with no tone.
     - the datasheet's trim procedure; make supply-ripple
     - written: the datasheet's trim procedure allows 20 mV peak of sine ripple at 0.3 or 1 MHz during the
       search, what the supply-ripple record ran with no loss (T7).
   * - S10
     - NF leaves out M1's gate resistance.
     - minor
     - RG beside M1 in spice/funl_analog.spice, with its reason (48 fingers contacted at one end, and the gate
       bars): 6.5 ohm since M1's fingers went to 2.25 um (T3).
     - nf row (RG is in every bench)
     - met in C12 (NF 1.67 dB worst, ss_hot).
   * - T1
     - Near the peak adjacent codes differ by less than the comparator's dead band and offset; with the tone
       weaker than nominal the search at ff_cold stopped one code short and stored a code 0.94 dB down.
     - serious
     - The logic stores the middle of the run of ties (from the best to the code before the one decided worse,
       or code 7, rounded down toward the best), chosen by the figures: on the model's sweep the stored code
       lies at most 0.43 dB below the best, where storing the best lost up to 1.16 dB.
     - the logic bench's tone-tolerance cases (tone -32 and -28 dBm, dead band 0.7 of the weakest step, drift
       a swap, loaded Q of the model and 10); Icarus tb_search (ties, runs of ties at either end, both orders);
       make tone-tolerance (doc/records/tone_tolerance.md)
     - met: make tone-tolerance (doc/records/tone_tolerance.md, commit f66070f): 16 cases, the tone at -32 and -28 dBm at the four corners and with detcomp's seeds of the largest and least offset at ss_hot (0.51 and 0.14 of a step) and ff_cold; worst stored loss 0.134 dB (ss_cold, -28 dBm), aim 0.5 dB. The logic bench's 171 cases and Icarus's 472 in run C12.
   * - T2
     - The off bank switches' drains sat at VDD: 2.05 V peak at -40 dBm and 2.55 V at -22 dBm at ff_cold,
       over the 1.8 V devices' 1.98 V.
     - serious
     - The off drains biased near VDD/2 through the hold resistors; funl_bank redrawn.
     - row bank_off_vds (the bank_off bench, ff_cold, -30 dBm, <= 1.98 V); make record-r10 at -22 dBm
     - met in run C12 (row bank_off_vds: 1.20 V at ff_cold); at -22 dBm the off switches peak at 1.34 V (ss_cold) and 1.51 V (ff_cold) (make record-r10, commit b75c351), 1.99 V at -14 dBm at ff_cold. M2 still reaches 2.16 V at -22 dBm at ff_cold (pending: s8_device_voltage).
   * - T3
     - R'S 44 to 59 ohm over the corners and the codes (the match near 50 ohm), S21 after trim 14.63 dB at
       ss_hot and 13.63 dB at one crossing.
     - serious
     - RB 10 to 40 kohm (its shunt at RFIN cost R'S 7.7 ohm and 0.5 dB), on-chip Ls 0.20 nH, M1 108 um, MCX
       21.5 um, RG 6.5 ohm; M2 at L 0.25 so that the drain tank stops moving R'S with the code; the output
       divider at 2.8 and Ld 1.88 nH (design notes, "The input match lowered toward the technique").
     - rows rs_prime, input_resonance, s11_band, s21_trim_floor, s21_ceiling_search, s21_ceiling_stored at
       every corner; s11_rfin_low and s11_rfin_high; make crossings
     - partly met in run C12: R'S at the best code 38.2, 33.8, 39.1 and 42.9 ohm (tt, ss_hot, ss_cold, ff_cold): over 40 ohm at ff_cold (pending: rs_prime, four recorded attempts in the design notes); the input resonance within -0.21% to +1.21% at the best code (+1.68% at most over the codes, ff_cold); worst S11 -12.95 or better (ss_hot) dB; S21 after trim 15.21 (ss_hot) to 19.43 (ff_cold) dB; NF at tt 1.32 dB (was 1.72), power at tt 11.00 mW (was 11.82). The crossings (make crossings, commit 460e971): 15.38 dB or more after trim, 14.30 dB at the best code at ss_hot with the coils 18% lossier (the 14 dB aim met); 20.26 dB at ff_cold with the coils 18% less lossy (pending: gain_ceiling_crossing); R'S over 40 ohm at three crossings.
   * - T4
     - funl_core's sheet gave reasons for another circuit (Rin 70 ohm, I_D 6.5 mA, gm 28 mS).
     - moderate
     - funl_core's and funl_bias's sheets rewritten from the circuit as simulated after T3 (Req 172 ohm, Rin
       109 ohm at the gate plane, R'S 38 ohm at tt, I_D 5.7 mA, gm 33 mS).
     - the sheets; the core_gm row of funl_core's configuration
     - written, commit 963a1b6.
   * - T5
     - The model's bench borrowed the trim bench's deck runner.
     - minor
     - The deck runner, snapshot and the .ac helpers in funl_meas/decks.py; each bench module holds its own
       measurement.
     - tests/test_decks.py and each bench module's tests (make test-meas)
     - done; the measurement tests pass in run C12 (199 tests of the measurement code, 19 of the model bench).
   * - T6
     - The tool row on MCX's junction carried stale figures.
     - minor
     - Both tool rows kept, tool_mcx_junction's figures refreshed from the extraction of commit b14310c (funl_core's layout in run C12).
     - signoff/pending, tool_mim_overcount and tool_mcx_junction
     - refreshed: one of M1's dummy end fingers carries the S net's 27.44 um2 and ps 194.3 um (signoff extract signoff/funl_core.toml funl_core, commit b14310c); tool_mim_overcount's figures stand (Ld now 1.88 nH).
   * - T7
     - 20 mV peak of ripple near 1 MHz on VDD during the search: ff_cold stored code 0, 7.3 dB below the best.
     - serious
     - The held sample referred to the supply: funl_det's replica chain with no tone (DETR) is C_H's bottom
       plate; 20 mV on VDD moves DETI - SMP by 0.52 mV or less up to 5 MHz at tt (1.30 mV at most over the
       corners), against 12 to 16 mV with C_H on VSS (make sh-supply).
     - make sh-supply; make supply-ripple (doc/records/supply_ripple.md)
     - met: make supply-ripple (doc/records/supply_ripple.md, commit 460e971, with only the crossings record uncommitted in the tree): 20 mV peak at 0.3 and 1 MHz, four phases each, at ss_hot and ff_cold; every stored loss 0 dB. The datasheet's trim procedure allows what that record ran.
   * - C1
     - An R'S floor of 28 ohm fails the -8 dB row with the input resonance 3.5% low.
     - serious
     - R'S 32 to 40 ohm and the input resonance within +/-2% of f0, as rows of the project's own.
     - rows rs_prime and input_resonance at every corner (sp bench); in the low-power mode lp_rs_prime (26.5 to
       40 ohm: S11 reaches -8 dB at 1.25 GHz with R'S 26.5 ohm and the resonance 2% low) and
       lp_input_resonance (sp bench with LP high), lp_s11
     - partly met in run C12: input_resonance within -0.21% to +1.21% at the best code (+1.68% at most over the codes, ff_cold); rs_prime over 40 ohm at ff_cold (pending: rs_prime). In run C16 (commit c1780c9): input_resonance -0.33% to +1.06%, rs_prime 43.16 ohm at ff_cold (pending); the low-power mode's rows met. Since MRL is switched at its gate (run C18): R'S with LP high 33.6 / 30.9 / 34.0 / 35.9 ohm (tt / ss_hot / ss_cold / ff_cold), 0.83 to 0.91 of the normal mode's; the resonance -0.17% to +1.33%; worst S11 -11.45 dB. With RFIN 40 fF off its value the low-power mode misses -8 dB at three corners (signoff sim signoff/funl.toml sp --at lp=1; pending: lp_rfin_tolerance).
   * - C2
     - A positive strike on RFIN with VSS floating has one safe path, across the ground split on undersized
       devices.
     - serious
     - funl_clamp, an RC-triggered clamp between VDD and VSS with MCL 2.56 mm at L 0.18, sized so that a strike
       between VDD and VSS stays near 2.2 V at ss_hot and leaves RFIN's path its room; funl_esd's ground diodes DD
       (VSS to VSSI) and DN (VSSI to VSS), 864 um of junction edge each, narrow stripes (0.6 pF between the
       grounds: 1.8 pF took mu to 0.95 at ff_cold). Both drawn (funl_clamp.toml, funl_esd.toml).
     - make record-hbm (doc/records/hbm.md): each pin pair struck with the other supply pins floating, tt and
       ss_hot; row clamp_strike_end (the powered clamp ends off after a strike)
     - partly met: funl_clamp and the ground diodes are built, drawn and in every bench (run C14). The strike
       record (make record-hbm, doc/records/hbm.md, commit 76b1f4a), with the strike's forward junctions as the
       kit's diodes: RFIN - VSSI 4.05 V (tt) and 3.84 V (ss_hot) for +2 kV (aim 4.5 V), VSS - VSSI 1.01 / 0.85 V
       and -0.94 / -0.84 V (aim +-1.5 V). No figure for RFIN -2 kV or for VDD +2 kV against VSS (the first record,
       commit fe49bb1: 1.99 / 2.08 V): 15 of its 24 runs stop in ngspice (the kit's diode_pw2nd_05v5 steps its
       charge at 0.1 V forward). With the kit's transistor models alone MP1's drain conducts through their fixed
       50 ohm body network and RFIN runs to tens of volts. Open: signoff/pending hbm_strike_record and
       substrate_between_grounds.
   * - C3
     - A 15 to 18.5 dB gain window is narrower than one die's temperature spread (3.87 dB from ss_hot to
       ss_cold).
     - serious
     - The ceiling at 19.5 dB; p1db at the cold corners at least -20 dBm (model and record), D's swing and
       M1's current in the record; the output divider's larger load share narrows the spread.
     - rows s21_trim_floor, s21_ceiling_search, s21_ceiling_stored, p1db_cold; make record-r10
     - met in run C12: S21 after trim 15.21 (ss_hot) to 19.43 (ff_cold) dB (15 to 19.5); p1db_cold -18.69 / -19.38 dBm (model); the record (make record-r10, commit b75c351): transistors -17.66 / -18.28 dBm at ss_cold / ff_cold, at -22 dBm D swings 0.62 / 0.64 V and M1's current peaks at 10.6 mA (least 1.5 / 1.2 mA).
   * - C4
     - The tone tolerance was shown with nominal devices only, not with the comparator's offset.
     - serious
     - As T1; the record also runs detcomp's seeds of the largest and least offset at ss_hot and ff_cold.
     - make tone-tolerance
     - met: as T1 (seeds 7 and 1 at ss_hot and ff_cold, stored loss 0 dB at both tones).
   * - C5
     - A 0.3 us trigger holds the clamp on for about 0.21 us.
     - minor
     - R_T C_T 1.0 us at tt (198 kohm x 5.03 pF; 0.75 us with res and cap low); INVA skewed low so that the
       10 us ramp does not fire the clamp hot; MNC weak and MFB's feedback so that MCL lets go over about 200 ns
       without ringing VDD through the bond.
     - rows clamp_on_time, clamp_step_end, clamp_step_ring, clamp_ramp_peak, clamp_ramp_after, clamp_leakage
       (benches/blocks/clamp.sp) at the locked corners
     - met in run C14: MCL on for 591 to 1115 ns after a 2 V step (at least 500), clamp current 4 us later under 0.63 uA, VDD's peak after the step 2.00 V; the 10 us ramp's peak 3.3 uA at most; the leakage at 1.98 V 0.00617 uA at tt and 0.000976 uA at ff_cold (signoff sim signoff/funl.toml clamp, commit 3dfdbb7, the commit of run C14).
   * - C6
     - At 60% core current the low-power mode exceeds 7.5 mW.
     - minor
     - LP on funl_bias puts MRL, a twin of the replica finger, beside MR, switched at its gate by a transmission
       gate (a drain switch first, which dropped up to 0.37 V: design notes, failure 3): the replica's width
       ratio halves and the core takes about 52% of its current at tt; BT trims around it.
     - row lp_power (power bench with LP high, tt); lp_s21, lp_s21_loss, lp_nf, lp_s11 at every corner;
       mode_change_settle, mode_change_code (tt); model_s21_lp
     - met in run C18: 6.08 mW at tt, against 7.5 mW (5.25 to 6.05 mW at the other corners, signoff sim signoff/funl.toml power --at lp=1 on the same circuit); S21 at the normal mode's stored code 13.91 dB or more, loss 0 dB at every corner, NF 1.85 dB at most; the mode change settles in 1.65 us, CODE unmoved; the model within 0.110 dB (run C16, with the drain switch: 6.26 mW, 14.06 dB, 1.55 us).
   * - F1
     - BT 7 to 8 lowered the core's current 152 uA (tt); bits weighed 1.84, 3.21, 5.15 LSB.
     - moderate
     - One 2/0.15 switch a trim finger; base recentred.
     - row bias_trim_monotonic
     - met, run C19: least step 159 uA; bits 2.00, 3.99, 7.93.
