# Funl: a trimmed 1.2276 GHz (GPS L2) LNA hard macro on SKY130

Funl is a low-noise amplifier for the GPS L2 band (1.2276 GHz) as a hard macro on SkyWater's SKY130 (sky130A,
1.8 V devices), with a production trim of its output tank. It gives at least 12 dB of transducer gain at
4.5 dB noise figure or better from 1.62 to 1.98 V and -40 to 105 C (the specification's rows), from an
inductively degenerated cascode whose input match is deliberately imperfect: the pad and ESD capacitance
transform the 50 ohm antenna through the off-chip gate coil, and the real part is placed above the
non-quasi-static floor, which buys gain while S11 stays well under -8 dB (after Leroux, Janssens and Steyaert,
"A 0.8-dB NF ESD-protected 9-mW CMOS LNA operating at 1.23 GHz", IEEE JSSC 2002). The drain tank's loaded Q of
7.5 at tt to about 9 at the cold corners is usable because a 3-bit MIM bank recentres it: a square-law detector, a sample of the previous code's
level and a StrongARM comparator let a small SystemVerilog search pick the code against a -30 dBm tone.

## Block diagram

```
 board and package (benches/board.spice)              | macro funl_analog
 50 ohm src - 25 pF -- 33 nH (Q30) - 1 nH bond (Q30) --+- RFIN -+- funl_esd: GGNMOS + gate-tied PMOS clamps, pad,
                                                       |        |  ground clamps and diodes, a 9 ohm / 5 pF snubber VSSI-VSS
 VDD 1.8 V - 1 nH bond (Q30) --------------------------+- VDD   +- RB 40 kohm - VG <- funl_bias (IREF, BT[3:0], EN, LP)
                                                       |        +- funl_clamp, VDD to VSS: RC-triggered (1 us) rail clamp, MCL 2.56 mm
 board ground - 3 x 1 nH bonds (Q30) ------------------+- VSSI  +- RG 6.5 ohm (estimate) - M1 gate   VCAS, VBD ->
 board ground - 4 x 1 nH bonds (Q30) ------------------+- VSS   |  funl_core: M1 108 um / L 0.15, Ls 0.20 nH (Q12) to
 IREF 100 uA (|| 1 Mohm) ------------------------------+- IREF  |  VSSI, M2 cascode (L 0.25), C1/C2 divider; Ld 1.88 nH
                                                       |        |  (Q12) from VDD; funl_decap (300 pF, damped), 0.1 nH strap
                                                       |        |  funl_bank B[2:0]: 1, 2, 4 MIM units with nfet switches
 50 ohm load ------------------------------------------+- RFOUT - Cc - funl_det (square law, RC, two followers, -+- DET
                                                       |              a replica with no tone: DETR)
                                                       |              DETI -+- funl_sh (switch, 1.15 pF hold on DETR) - SMP
                                                       |                    +- funl_cmp: crossbar (SWAP), StrongARM, SR - CMP
 TCLK 50 MHz, RST_N, ENCAL, TC[2:0] -------------------+- funl_trim (rtl/funl_trim.sv): CMP -> CODE[2:0] (= B), DONE,
                                                       |  SAMPLE, SWAP, STROBE, through sky130_fd_sc_hd buffers
```

## Pins

Every bench puts the package's bondwires on the pins below (benches/board.spice): each wire is 1 nH at Q 30 at
f0, parallel wires lumped as one coil with no mutual coupling counted.

| pin | dir | what | bondwires in the benches |
|---|---|---|---|
| RFIN | in | antenna port, behind the off-chip 33 nH gate coil and a 25 pF DC block | 1 |
| RFOUT | out | 50 ohm RF port, DC-free (C1 in series) | none: the port is at the pin |
| VDD | supply | 1.8 V (1.62 to 1.98 V); funl_clamp holds it against VSS in a strike (RC-triggered, on for 0.59 us or more) | 1 |
| VSSI | ground | the input's ground: Ls's return (its wires are part of the degeneration), the RF pad and clamps, RB, the bodies of M1, MCX and M2, M2's gate decoupling | 3 |
| VSS | ground | the output's ground and the rest (bank, decoupling, bias, detector, comparator, logic) | 4 |
| IREF | in | 100 uA reference current | none (ideal source, 1 Mohm) |
| EN | in | enables the bias; low is the power-down: VG, VCAS and VBD at VSS, the bank's dividers off, with ENCAL low the detector, sample and comparator off too | none |
| LP | in | low-power mode (static): high halves the bias replica's ratio, the core at about 52% of its current | none |
| BT[3:0] | in | bias trim, binary (8 = nominal; 0 and 15 give -24.5% and +21.0% of the core's current at tt, 3.0% a step: bias_trim bench, run C19) | none |
| DET | out | detector voltage, for a probe (2 pF in the benches) | none |
| TCLK, RST_N, ENCAL | in | trim clock (50 MHz), reset (low active), trim enable | none |
| TC[2:0] | in | stored tank code, applied while no search runs | none |
| CODE[2:0], DONE | out | tank code in use; search done | none |

## Results

**Run C20** (`bash .ci/run` on a clean clone of commit 4bb0903, which changes only documents since C19, in a
temporary folder, so the lock check read N/A; 2026-12-26 from 01:58 UTC, empty HOME, 8 cores): exit 0 in 3374 s,
the same verdicts as C19 and the same figures where compared (bias_trim_monotonic, S21 after trim, the search's
loss, R'S, power).

**Run C19, the binary bias trim.** `bash .ci/run` on a clean clone of commit 568f3e8 beside the shared lock
(2026-12-26, from 00:53 UTC), empty HOME, 8 cores: exit 0 in 3092 s (51.5 minutes, over the 30-minute aim: one
detcomp sample at tt took 76 to 91 s on this day's machine with one or two runs at a time, against the 62 s of a
whole run in the design notes (power-down and the low-power mode, CI's time), and the trim bench's search at ss_hot took 339 s on
the old funl_bias and 328 s on the new, run side by side, so the new circuit does not slow the decks). funl SIGNOFF OPEN
(spec 54 of 55: rs_prime, on signoff/pending, 43.24 ohm at ff_cold; the lock compared; its five faults caught),
funl_bank, funl_clamp, funl_core and funl_esd SIGNOFF PASS. funl_bias now has one trim switch a finger (design
notes, "The bias trim made binary"). The new row bias_trim_monotonic (benches/bias_trim.sp: BT stepped over 0 to
15 at operating points of the whole macro) is met at every corner: the least step of the core's current 169 /
159 / 163 / 177 uA (tt / ss_hot / ss_cold / ff_cold), bits 1 to 3 at 2.00 / 3.99 / 7.93 LSB at tt, codes 0 and 15
at -24.5 / -22.5 / -24.2 / -27.3% and +21.0 / +18.9 / +20.8 / +23.9% of code 8's current (5.70 / 6.00 / 5.53 /
5.21 mA). Every locked row is met at the four corners: S21 after trim 17.19 / 15.15 / 19.08 / 19.39 dB, R'S 38.5 /
34.1 / 39.5 / 43.2 ohm, power 11.02 mW at tt (6.10 mW with LP high), detector_step 0.32 / 0.63 / 0.19 / 0.17 of a
step; every row of the project's own but rs_prime is met.

**Run C18, the modes after review.** `bash .ci/run` on a clean clone of commit 51a6f31 in a temporary folder
(2026-12-25, from 14:51 UTC; not beside the shared lock, so the lock check read N/A), empty HOME, 8 cores: exit 0 in
1547 s (25.8 minutes). funl SIGNOFF OPEN (spec 53 of 54: rs_prime, on signoff/pending, 43.16 ohm at ff_cold; its five
faults caught), funl_bank, funl_clamp, funl_core and funl_esd SIGNOFF PASS. Since C16, LP's replica finger is
switched at its gate (the drain switch of C16 dropped up to 0.37 V: design notes, power-down and the low-power
mode, failure 3). Every locked row is met at the four corners in the normal mode, with the normal mode's figures
of C16 (S21 after trim 17.19 / 15.15 / 19.05 / 19.37 dB, R'S 38.5 / 34.1 / 39.4 / 43.2 ohm); detector_step read
0.32 / 0.64 / 0.18 / 0.17 of a step (tt / ss_hot / ss_cold / ff_cold; the new devices in funl_bias move the mismatch
draws, and at ss_cold 6 of the 30 offsets fall under the dead band's 1.5 mV: signoff/pending, s7_dead_band). The
rows of the project's own for the plan's "Power-down and low-power modes" (reviews C1 and C6), all met:

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| VDD current with EN and ENCAL low (pd_current_tt, pd_current) | <= 1 uA at tt, <= 10 uA | 0.0065 | 0.095 | 0.00088 | 0.0020 |
| S21 with EN low, 1.21-1.25 GHz, all eight codes (pd_isolation) | <= -20 dB | -38.3 | -40.7 | -37.2 | -36.3 |
| wake-up after EN rises, the stored code on TC (wake_up) | <= 5 us | 3.26 | (3.41) | 3.80 | - |
| supply power with LP high (lp_power) | <= 7.5 mW | 6.08 | - | - | - |
| S21 with LP high at the normal mode's stored code (lp_s21) | >= 12 dB | 15.65 | 13.91 | 17.46 | 17.51 |
| the same below the best code with LP high (lp_s21_loss) | <= 1 dB | 0.00 | 0.00 | 0.00 | 0.00 |
| NF with LP high, the worst of the eight codes (lp_nf) | <= 4.5 dB | 1.43 | 1.85 | 1.13 | 1.12 |
| worst S11 with LP high (lp_s11) | <= -8 dB | -11.91 | -11.45 | -12.81 | -11.92 |
| R'S with LP high at its best code (lp_rs_prime) | 26.5 to 40 ohm | 33.6 | 30.9 | 34.0 | 35.9 |
| input resonance with LP high (lp_input_resonance) | within +/- 2% | +0.79 | +0.23 | -0.17 | +1.33 |
| mode change at tt: settling, the worse edge; CODE moved (mode_change_settle, mode_change_code) | <= 2 us; 0 | 1.65; 0 | - | - | - |
| model S21 against transistors with LP high (model_s21_lp) | <= 1 dB | 0.077 | 0.090 | 0.110 | 0.075 |

**Run C17** (`bash .ci/run` on a clean clone of commit bd7b5ae, the documents of C16 since c1780c9; 2026-12-25
from 13:54 UTC, beside the shared lock, empty HOME, 8 cores): exit 0 in 1465 s (24.4 minutes), the same verdicts
as C16, and the same figures where compared (the locked rows S21, NF, S11 and detector_step, and the new rows).

**Run C16, with the power-down and the low-power mode.** `bash .ci/run` on a clean clone of commit c1780c9
(2026-12-25, from 13:20 UTC), beside the shared lock, empty HOME, 8 cores: exit 0 in 1561 s (26.0 minutes, under
the 30-minute aim; since C15 the trim bench runs its EN step, its run with no tone and its mode change at once,
and detcomp's second transient stops once CMP has risen). funl SIGNOFF OPEN (spec 53 of 54: rs_prime, on
signoff/pending, 43.16 ohm at ff_cold as in C15; the lock compared; its five faults caught), funl_bank,
funl_clamp, funl_core and funl_esd SIGNOFF PASS. Every locked row is met at the four corners in the normal mode;
the detector_step row read 0.32 / 0.64 / 0.16 / 0.18 of a step (tt / ss_hot / ss_cold / ff_cold; the new devices
in funl_bias move the mismatch draws). The new rows of the project's own (signoff/funl.toml; the plan's
"Power-down and low-power modes", reviews C1 and C6) were all met, with LP's first switch (6.26 mW, S21 with LP high
14.06 dB or more, mode change 1.55 us; run C18 has the figures of the switch at MRL's gate).

The EN step's rows (en_step_function, en_step_search) now hold at ss_cold too (19.09 dB, loss 0 dB). The new fault
(tests/faults/bank_dividers_on_vdd.patch: funl_bank's dividers on VDD, not on the feed that EN turns off) is caught
by pd_current at every corner (31 to 51 uA). With LP high and RFIN's capacitance 40 fF off its value, S11 misses
-8 dB at three corners (signoff/pending: lp_rfin_tolerance). The datasheet's "Power-down and low-power mode" has
every figure.

**Run C15, the supply clamp's last run.** `bash .ci/run` on a clean clone of commit 721aae0 (2026-12-25, from 11:07
UTC), beside the shared lock, empty HOME, 8 cores: exit 0 in 1741 s (29.0 minutes, under the 30-minute aim; run C14
took 1903 s: since then detcomp's first transient runs with Gear at a 20 ps step, and the project's own tests and
the four leaves' signoff runs go beside the whole macro's). funl SIGNOFF OPEN (spec 39 of 40: rs_prime, on
signoff/pending; the lock compared; its four faults caught, funl_core's one too), funl_bank, funl_clamp, funl_core
and funl_esd SIGNOFF PASS. The clamp's figures below are run C14's, and C15 gave the same to the digits shown. C15's
sp bench, tt / ss_hot / ss_cold / ff_cold: worst S11 -14.39 / -12.95 / -15.24 / -14.60 dB, least mu 1.0043 / 1.0056
/ 1.0041 / 1.0032, R'S at the best code 38.5 / 34.1 / 39.4 / 43.2 ohm, S21 there 17.19 / 15.15 / 19.05 / 19.37 dB;
the detector_step row read 0.36 / 0.74 / 0.19 / 0.20 of a step (mean + 3 sigma; tt / ss_hot / ss_cold / ff_cold),
with the offsets' means and sigmas of C14.

**Run C14, with the supply clamp.** `bash .ci/run` on a clean clone of commit 3dfdbb7 (2026-12-25, from 08:17 UTC), beside the
shared lock, empty HOME, 8 cores: exit 0 in 1903 s (31.7 minutes, over the 30-minute aim). funl SIGNOFF OPEN (spec 39 of 40: rs_prime, on signoff/pending; the lock compared; its four faults caught, funl_core's one too), funl_bank, funl_clamp, funl_core and funl_esd SIGNOFF PASS. It is the first run with funl_clamp (drawn, between VDD and VSS)
and funl_esd's ground diodes DD and DN (drawn) in every bench. The clamp's rows (benches/blocks/clamp.sp, at the
four corners):

| figure | tt | ss_hot | ss_cold | ff_cold | row |
|---|---|---|---|---|---|
| MCL on after a 2 ns step of 2 V (ns) | 821 | 1115 | 931 | 591 | clamp_on_time: ≥ 500 ns |
| clamp current 4 us after the step (uA) | 0.257 | 0.631 | 0.449 | 0.0848 | clamp_step_end: ≤ 1 uA |
| VDD's peak from 100 ns after the step (V) | 2.000 | 2.000 | 2.000 | 2.000 | clamp_step_ring: ≤ 2.1 V |
| peak clamp current, 10 us ramp to 1.98 V (uA) | 2.82 | 3.27 | 2.92 | 2.3 | clamp_ramp_peak: ≤ 1000 uA |
| largest clamp current from 5 us after the ramp (uA) | 0.015 | 0.138 | 0.0228 | 0.00258 | clamp_ramp_after: ≤ 1 uA |
| clamp current at 1.98 V, 29 us after the ramp (uA) | 0.00617 | 0.107 | 3.81e-05 | 0.000976 | clamp_leakage: ≤ 1 uA, tt and ff_cold |
| VDD's peak during a 2 kV strike on the powered pin (V) | 2.43 | 2.25 | 2.25 | 2.62 | (none) |
| clamp current 4 us after that strike (uA) | 0.0138 | 0.00042 | 0.0494 | 0.0118 | clamp_strike_end: ≤ 1 uA |

From `signoff sim signoff/funl.toml clamp --corner C`, commit 3dfdbb7, the commit of run C14.

Run C13 (commit fe49bb1, the same circuit; it failed on three bench slips fixed in 3dfdbb7: detcomp's time step, the ramp
figure's unit and a fault patch's context) gave from the sp bench, tt / ss_hot / ss_cold / ff_cold: worst S11
-14.38 / -12.95 / -15.24 / -14.60 dB, least mu 1.0043 / 1.0056 / 1.0041 / 1.0032, R'S at the best code 38.5 / 34.1 /
39.4 / 43.2 ohm (rs_prime still missed at ff_cold), and the best code's S21 17.19 / 15.15 / 19.05 / 19.37 dB.
The tables further below are from run C12, before the clamp and the ground diodes, on commit 023bdbe.
Every strike figure is an estimate: the kit's models are outside their range at a strike's current, and the
record of strikes between pins (doc/records/hbm.md, `make record-hbm`, commit 76b1f4a) is incomplete: 15 of its
24 runs stop in ngspice (signoff/pending: hbm_strike_record). With the strike's forward junctions as the kit's
diodes, RFIN - VSSI peaked at 4.05 V (tt) and 3.84 V (ss_hot) for +2 kV, under the 4.5 V aim, and VSS - VSSI at
1.01 / 0.85 V and -0.94 / -0.84 V, inside ±1.5 V; the datasheet's "Supply clamp and ESD" has the table. The planted fault on the clamp (tests/faults/clamp_even_inverters.patch: an even
number of inverters, drawn and in the schematic alike, so LVS passes) is caught by clamp_ramp_after at every corner
in run C14.

Every figure below is from run **C12**: `bash .ci/run` (so `make test`, then `signoff run` on each configuration
in signoff/) on a clean clone of commit 023bdbe, 2026-12-25 (01:57 to 02:15 UTC), with an empty HOME, on an 8-core
machine: exit 0 in 1093 s (18.2 minutes), within the 30-minute aim. The clone did not sit beside the shared lock,
so signoff's lock comparison read N/A in that run.
Transistor figures come from the three drawn leaves of run C12 (funl_esd, funl_core, funl_bank) as their **extraction**
(Magic, capacitance only, parallel fingers merged), the other leaves as schematics under the hand-SPICE top,
lumped coils, and the bondwires of the pin table; the compression, IIP3 and agreement rows come from the
**model** (model/funl_model.sv) with parameters from block runs at the same corner, on the same extracted core.
Verdict: **SIGNOFF PASS** for funl_esd, funl_core and funl_bank; **SIGNOFF OPEN** for funl, so funl is not signed
off: every locked row is met at every corner and the faults are caught, but the project's own row rs_prime (R'S
32 to 40 ohm) reads 42.9 ohm at ff_cold and stands on signoff/pending, with the project's other open items
(budgets of the plan and two tool notes). The engineering datasheet (doc/datasheet.md) gives every figure before
and after trim, the production trim procedure and the main curves.

Locked rows (the specification's), worst over the run where a row has several figures:

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 1.2276 GHz at the code the search chose (the worse of the corner's search and the code found at 27 C, 1.8 V) | >= 12 dB | 17.25 | 15.21 | 19.12 | 19.43 |
| noise figure at the best code (290 K source) | <= 4.5 dB | 1.32 | 1.67 | 1.03 | 1.05 |
| worst S11, 1.21-1.25 GHz, all eight codes | <= -8 dB | -14.01 | -12.95 | -15.33 | -14.20 |
| S21 below the best of the eight codes after the search | <= 1 dB | 0.00 | 0.00 | 0.00 | 0.00 |
| comparator offset over the 1 dB detector step: the larger of \|mean +/- 3 sigma\| (30 samples) | within +/- 1 step | 0.30 | 0.60 | 0.14 | 0.16 |
| input 1-dB compression at the best code (model) | >= -22 dBm | -18.93 | -18.53 | -18.69 | -19.38 |
| model S21 against transistors, worst of eight codes | <= 1 dB | 0.06 | 0.06 | 0.07 | 0.06 |
| whole circuit: tone gain after the search, ENCAL low | >= 12 dB | 17.28 | 15.20 | 19.16 | 19.43 |
| least mu, 0.1-6 GHz, all codes, with the bondwires | >= 1 | 1.0043 | 1.0056 | 1.0041 | 1.0032 |
| supply power, every block on (tt only) | <= 17 mW | 11.00 | - | - | - |
| stretch: noise figure at tt | <= 3.0 dB | 1.32 | - | - | - |
| stretch: IIP3 at the best code (model) | >= -12 dBm | -9.58 | -9.16 | -9.06 | -10.09 |
| the logic's bench around the model: failures; cases (no corners) | 0; >= 16 | 0; 171 | - | - | - |
| the logic's stock OpenROAD flow: route violations; setup and hold slack, slow and fast, 5% derate | 0; >= 0; >= 0 | 0; 3.34 ns; 0.11 ns | - | - | - |

The project's own rows (signoff/funl.toml; review of the first circuit, S2, S3 and S7; second review, cases 2
and 3; review of the landed macro, T2 and T3; review of the plan's extension, C1 and C3):

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ring-down of RFOUT 200 ns after a 50 mV supply step, no tone | <= -40 dB | -123.9 | -113.8 | -122.6 | -122.4 |
| worst S11 with RFIN's capacitance 40 fF below its value | <= -8 dB | -8.44 | -8.61 | -9.79 | -8.16 |
| worst S11 with RFIN's capacitance 40 fF above its value | <= -8 dB | -9.86 | -8.25 | -9.23 | -11.57 |
| RFOUT's residual after the tone fit, search and stored-code transients | <= -40 dBc | -66.38 | -66.69 | -66.35 | -67.02 |
| tone gain with the code found at 27 C and 1.8 V applied through TC at the corner | >= 12 dB | 17.28 | 15.20 | 19.16 | 19.43 |
| EN stepped from low, RST_N held 10 us, then the search: tone gain | >= 12 dB | 17.28 | 15.20 | - | - |
| the same: S21 below the best code | <= 1 dB | 0.00 | 0.00 | - | - |
| the search with no tone (TC = 5): CODE left TC; DONE rose (S7) | 0; 0 | 0; 0 | - | - | - |
| peak drain-to-source of the off bank switches, -30 dBm tone, codes 0 to 6 (T2) | <= 1.98 V | - | - | - | 1.20 |
| R'S at the antenna port at the best code (rs_prime) | 32 to 40 ohm | 38.2 | 33.8 | 39.1 | **42.9 (missed)** |
| the input resonance against f0 at the best code | within +/- 2% | +0.63 | +0.02 | -0.21 | +1.21 |
| worst S11, 1.21-1.25 GHz, all eight codes (s11_band) | <= -10 dB | -14.01 | -12.95 | -15.33 | -14.20 |
| S21 after trim (the worse of the two searches' codes) | >= 15 dB | 17.25 | 15.21 | 19.12 | 19.43 |
| S21 at the corner's own search's code; at the 27 C, 1.8 V code | <= 19.5 dB | 17.25; 17.25 | 15.21; 15.21 | 19.12; 19.12 | 19.43; 19.43 |
| input 1-dB compression at the best code, model (p1db_cold) | >= -20 dBm | - | - | -18.69 | -19.38 |

signoff prints each transistor row as "met on the schematic", its words for a run in which some leaves have no
layout: funl_decap, funl_bias, funl_det, funl_sh, funl_cmp and the kit's buffers are simulated from their
schematics, while the drawn leaves (three in run C12, four with funl_clamp since) are their extraction in every bench.

Corners (locked): tt 1.8 V 27 C; ss_hot 1.62 V 105 C, res/cap high; ss_cold 1.62 V -40 C, high; ff_cold 1.98 V
-40 C, low. The search chose code 3 at tt, 1 at ss_hot and ss_cold, 6 at ff_cold, the best of the eight each
time, and the search at 27 C and 1.8 V chose the same code at each process corner; DONE rose 1.67 to 2.95 us
after RST_N's release (run C12). The search stores the middle of the run of codes tied with the best (reviews T1
and C4): at tt it tried codes 0 to 5 and stored 3 (doc/plots/search_tt.png).

The drawn leaves' own configurations (signoff/funl_esd.toml, funl_core.toml, funl_bank.toml) gave DRC and LVS
clean and their row met at the four corners (run C12): funl_esd's RF pad capacitance (207 to 227 fF), funl_core's
transconductance at its bias (26.9 mS at ss_hot to 39.1 mS at ff_cold, at least 25 mS), funl_bank's tuning range
(17.27% or more, at least 17%).

The planted faults, each caught in run C12:

| fault | slip | caught by |
|---|---|---|
| tests/faults/ls_unit_slip.patch | Ls typed as 2.6 nH | the s11 row |
| tests/faults/bank_bit_order.patch | the bank's bit pins wired in reverse order | the model_s21 row |
| tests/faults/tie_resample.patch | the logic takes a tie as better | the logic bench |
| tests/faults/c2_unit_count.patch | C2 drawn with one unit too few | funl_core's LVS |

Compression on transistors (doc/records/r10_p1db.md, `make record-r10`, commit b75c351): input P1dB -17.66 dBm at
ss_cold and -18.28 dBm at ff_cold, against the model's -18.69 and -19.38 dBm; at -22 dBm D swings 0.62 / 0.64 V
and M1's drain current peaks at 10.6 mA. At -22 dBm M2's drain-source reaches 2.16 V (ff_cold), over the 1.8 V
devices' range (signoff/pending: s8_device_voltage); the off bank switches, whose drains sit at VDD/2, peak at
1.51 V there, and at 1.20 V with the -30 dBm tone (row bank_off_vds, run C12).

The search over the tone and the supply (records of 2026-12-25, doc/records/): with the tone at -32 and -28 dBm at
the four corners, and at ss_hot and ff_cold with the comparators of the largest and least offset, the stored code
lost at most 0.134 dB (`make tone-tolerance`, commit f66070f); with 20 mV peak of sine ripple on VDD at 0.3 and
1 MHz, four phases, at ss_hot and ff_cold, none lost (`make supply-ripple`, commit 460e971). The crossings record
(`make crossings`, commit 460e971): S21 after trim 15.38 dB or more at the crossings, 14.30 dB at the best code at
ss_hot with the coils 18% lossier; R'S over 40 ohm at three crossings as at ff_cold.

The project's own tests in the same run: 472 Icarus cases of the trim logic, 0 failed; the logic synthesises to
120 sky130_fd_sc_hd cells (at most 200); the d_cosim smoke test passed; the logic bench's 171 cases; 260 tests of
the measurement code, the model bench, the flow's report reader and the curves' readers passed.

Records outside CI, in doc/, each written by its make target: the crossings record (`make crossings`: the
blocks' shortest benches at the crossing corners), the stability record (`make record-mu20`: least mu from 0.1 to
20 GHz at every corner), the strap record (`make record-strap`: the decoupling's strap doubled at ss_hot), the
compression record (`make record-r10`: the whole macro at rising input levels at ss_cold and ff_cold, with the
peak device voltages, D's swing and M1's current), and the records of the search in doc/records/ (`make
tone-tolerance`: the tone at -32 and -28 dBm at the four corners, and at ss_hot and ff_cold with the comparators of
the largest and least offset; `make supply-ripple`: 20 mV peak of sine ripple on VDD at 0.3 and 1 MHz, four phases,
at ss_hot and ff_cold; 19 minutes with 6 cases at once and 9 minutes with 8, on 2026-12-25). The
Funl review table holds every finding of the four reviews with its state; the Funl design notes, each design
failure met, with its cause and fix.

## Use

- `make demo`: builds everything and runs the whole circuit at tt: the trim bench (the search on transistors,
  with the logic in ngspice's d_cosim through Verilator), then the noise figure and the supply power; each prints
  its figures.
- `make test`: what CI runs (.ci/run): builds from source (xschem netlists, the drawn leaves with Magic and their
  extraction, the d_cosim library), then runs the project's own tests (measurement code, the logic's Icarus tests,
  synthesis count, d_cosim smoke test), one after another, beside `signoff run` on each configuration in
  signoff/, all at once (logs in build/ci/, printed in turn at the end), and prints signoff/pending.
- `make layout`: the four drawn leaves into build/layout (layout/funl_core.tcl); `make layout-png` redraws
  doc/layout.png from them.
- `make plots RUN=build/signoff/funl`: the datasheet's curves (doc/plots/) from a signoff run's folders
  (needs matplotlib); `make record-r10`, `make tone-tolerance`, `make supply-ripple`, `make crossings`: the
  records above.

The project needs `signoff`, the project's sign-off tool (`signoff help`), besides ngspice 45, xschem, Magic,
Verilator, Icarus Verilog, Yosys, KLayout's Python module and the sky130A kit under $PDK_ROOT. signoff's last line
is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
signoff/pending, the list of what is not met or not built yet, with its reason.

![the four drawn leaves: funl_esd, funl_core, funl_bank, funl_clamp](doc/layout.png)

## Layout of the project

| path | what |
|---|---|
| xschem/ | the analog leaves: funl_esd, funl_core, funl_decap, funl_clamp, funl_bank, funl_bias, funl_det, funl_sh, funl_cmp |
| spice/funl_analog.spice | the analog top (hand SPICE): leaves, Ld, Ls, RB, RG, the strap, kit buffers |
| layout/ | funl_core.tcl (Magic: funl_esd, funl_core, funl_bank) and merge_fingers.py (the extraction's fingers merged) |
| rtl/ | the trim search (funl_trim.sv) and its d_cosim wrapper |
| model/ | the real-number model (funl_model.sv), its runner, and its parameters at tt (generated by make model-params) |
| flow/ | the trim logic through the kit's stock OpenROAD flow (run.sh, config.mk, constraint.sdc, sta.tcl) |
| benches/ | board.spice (board and package, included by every deck), the ngspice decks (sp, nf, power, kick, detcomp, bank_off, pd), the trim bench's templates, the model's block decks, the logic bench (Verilator), the records' decks, the block benches, the crossings |
| funl_meas/ | the project's measurement code: S-parameters and mu, noise figure, tone gain and residual, the trim driver |
| signoff/ | funl.toml and one configuration per drawn leaf, funl.limits.toml (the locked limits, a copy), pending |
| tests/ | the project's tests and the planted faults (tests/faults) |
| doc/ | the datasheet, design notes, the review table, the records, the curves and the layout picture with their scripts |
| mk/ | the Makefile's fragments |
