# Funl design notes

Each design failure met on the way, with its cause and its fix. Figures are from the scratch and bench runs named
beside them, with the corner named. Notes 1 to 31 are from the first circuit (schematic, estimated wire loads);
notes 32 on, from the repairs of the design review of that circuit (S1 to S10) and the drawn RF core; the
sections on the drawn leaves, the trim bench and the crossings follow, and the trim logic's rules and timing
close the file.

## RF path (funl_core, funl_esd, funl_bank, funl_bias)

1. **S21 of -2 dB at the first run (tt, scratch core).** Cause: the drain tank was sized as if C1 in series with
   C2 were a small part of it (2.6 pF and 8.5 pF, 3.7 pF in all with the bank): with Ld = 2 nH it resonated at
   1.85 GHz and D saw about 24 ohm at f0. Fix: the tank is 8.4 pF at f0 and the divider carries most of it
   (C1 9.4 pF, C2 22.5 pF now), the bank the rest.
2. **Input resonance low (X = +29 ohm at the antenna port, S11 -6.8 dB at 1.25 GHz; tt).** Cause: Ct was set from
   the plan's 0.31 pF, which assumed a larger gm; with gm 28 mS the gate network needs Ct near 0.25 pF. Then the
   real Cp (pad 90 fF estimate + clamps + route, 221 fF) moved it again (+13 ohm). Fix: Ct trimmed in two steps
   by the gate-source capacitor, to R'S 37 ohm, X +3 ohm at tt.
3. **A pfet 12 times weaker than its size (funl_bias, tt).** Cause: pfet_01v8 at W 4, nf 4, L 1 (1 um fingers)
   falls in a model bin with a negative Nfactor ("Nfactor = -0.75 is negative"): 0.1 uA where four single
   fingers give 1.2 uA. The same family failed outright at W 1, L 2.6 ("Vsat ... not positive") and at W 6.72,
   nf 8, L 2 ("u0 ... not positive"). Fix: mirror units are single fingers at kit-binned sizes repeated with
   mult (4/0.5, 1.35/0.5); every warning of the operating point is read after a change.
4. **PMOS mirror out of headroom (PB at 0.33 V; tt).** Cause: sky130's pfet_01v8 |VT| is near 1 V at L 1; 1/1
   units needed |VGS| 1.46 V for 9 uA, leaving MN1 in triode. Fix: 4/0.5 units (12.5 uA at |VGS| 1.16 V) and an
   input diode four times wider (MN0 at 0.85 V), so PB sits at 0.64 V (tt) and 0.34 V (ss_cold, 1.62 V).
5. **I_D 16% low with the replica ratio (5.5 mA for 6.5 mA; tt).** Cause: the one-finger replica is diode
   connected at VDS 1 V while M1 sits at VDS 0.45 V under the cascode; with DIBL the current ratio is about 31,
   not 36 (now 42, not 48). Fix: the replica's feed was raised (base 141.9 uA, code 8 at 0.88 of its ratio
   value); I_D is 6.8 mA at tt, 6.9 at ss_hot, 7.7 at ff_cold.
6. **S11 -7.2 dB at ss_hot and S21 11.7 dB at ss_hot.** Cause: the gate-source capacitor was a MIM (72% of Ct),
   so the input resonance moved with the MIM corners (+/-11.5%): X = +17 ohm at ss, -18 ohm at ff_cold; and gm
   falls 23% from 27 to 105 C at constant current, so R'S sagged to 27 ohm and S21 with it (review R9). Fix: the
   capacitor became an inverted nfet (35 um x 0.5), which tracks Cox with Cgs; M1 widened from 72 to 96 um (gm
   36 mS at tt, 29 at ss_hot); the output divider's ratio lowered from 3.2 to 2.4 (load at D about 580 ohm,
   loaded Q about 9). Now S11 <= -10.8 dB and the best S21 >= 14.7 dB at every corner (sp, four corners).
7. **Tank centre moved the wrong way.** Cause: a fixed 0.45 pF was added to move the tt centre up the code range;
   more capacitance lowers f0, so the best code fell from 2.5 to 1.5. Fix: the divider's unit shrank instead
   (30.6 um), taking 0.45 pF out: the tt centre is between codes 3 and 4 and ss_hot and ff_cold keep a code to
   spare at their ends (best codes 1 and 6).

## Benches and measurement

8. **Vectors lost between analyses (ngspice control language).** Cause: a vector made with `let` belongs to the
   plot that is current, and each .ac makes a new one: the code number and VDD's value vanished inside the
   loop. Fix: they are copied into control variables (`set k = $&code`) before the next analysis.
9. **The nf bench chose code 7 at tt.** Cause: in `let better = g > $gb`, ngspice read `>` as output
   redirection, so every code looked better. Fix: the relational operator `gt`.
10. **A source resistor at 290 K.** Cause: in ngspice 45 an instance `temp=` on a resistor gave its noise at
    temp + 300.15 K (317 K for temp=16.85), whatever the circuit's temperature, so NF would read about 0.4 dB
    high. Fix: the nf bench makes the source and load resistors noiseless (noisy=0) and adds the source's own
    4 k T0 Rs at T0 = 290 K in funl_meas.nf_post; its test checks both forms on a divider worked by hand.
11. **Tone amplitude 0.3% low.** Cause: integrating the linearly interpolated transient loses about (w h)^2/12
    of the amplitude at step h (0.29907 for 0.3 V at 25 ps steps). Fix: a least-squares fit of DC, the tone and
    five harmonics on the raw samples, exact on ngspice's own steps.

## Trim logic (rtl/funl_trim.sv) and its library

12. **SWAP left high after DONE.** Cause: a decided "worse" ended the search at cycle 12 of the code's slot,
    while SWAP was still held for the second strobe. Fix: a stop flag, and the search ends at the slot's end,
    with SAMPLE, SWAP and STROBE already low.
13. **An abort broke the timing rules.** Cause: on ENCAL low before DONE, CODE went back to TC on the same edge
    as SAMPLE fell (the sample could catch the new code), and SWAP fell with STROBE high. Fix: a one-cycle-late
    select flop (CODE follows TC one edge after SAMPLE falls) and SWAP held while STROBE is high.
14. **vlnggen made a hidden library and still exited 0.** Cause: it names the library after the first argument
    ending in ".v", and every source ends in ".sv". Fix: mk/cosim.mk links the wrapper as funl_trim_cosim.v in
    the build folder and fails when no library appears.
15. **Verilator rejected a comment.** Cause: a comment line that starts with the tool's name is read as a
    pragma. Fix: the comment is reworded.
16. **False alarms from the logic tests' monitor (the monitor, not the design).** Cause: forked automatic tasks
    in Icarus saw already-updated arguments ("CODE jumped 1 -> 1"). Fix: the monitor has no forks and checks
    unknown outputs with a reduction XOR.
43. **A search that decided nothing ended on code 0 with DONE high** (review S7: no tone, or one far too weak;
    11.37 dB at tt). Cause: every comparison tied, so code 0 stayed the best through code 7, and DONE rose as
    after any search. Fix: a flag `dec`, set by any decided comparison (better or worse; a decided worse at code
    1 counts). At code 7's slot end with `dec` low, CODE goes back to TC on that edge (the select drops), DONE
    stays low, and the state is frozen as after DONE: ENCAL low, high or toggling changes nothing until RST_N.
    DONE is the old done flag and `dec`. 97 to 110 cells (make synth-rtl); Verilator -Wall clean (make
    lint-rtl); Icarus tests/rtl/tb_s7.sv (no tone with offsets of +1, +5 and -5 mV, a tone 30 dB weak
    against 2 mV, a decided worse at code 1 and its DONE edge, and a search with a tone after RST_N) and the
    logic bench's S7 cases pass; the cosim smoke test printed the same lines as before (code 3, done_edge 100:
    that search decides its comparisons, so S7 does not touch it).

## Detector, sample and comparator (funl_det, funl_sh, funl_cmp)

18. **Detector load four times too short.** Cause: res_high_po was taken as about 2 kohm/sq; the kit's is about
    325 ohm/sq. Fix: RL is 340 um long at W 0.35 (340 kohm).
19. **DETI near VDD.** Cause: a pfet_01v8 follower's |VT| of about 1 V lifted DETI almost to the rail. Fix:
    pfet_01v8_lvt followers with their bodies tied to their sources.
20. **An NMOS follower (low DETI) needed a PMOS-input comparator, which matches worse** (sigma dV at W*L 8 um2:
    nfet 1.8 mV, pfet 3.3, pfet_lvt 4.9). Fix: DETI kept high (0.85 to 1.65 V), an nfet preamp, lvt pfet
    switches in the sample and the crossbar (review R7).
21. **First sample 2.9 mV short.** Cause: a 1/0.5 follower at 7 uA (21 kohm) was too slow for the hold
    capacitor. Fix: MF1 6/0.35 at 22 uA, C_H 1.15 pF.
22. **Filter time constant 50 to 60 ns.** Cause: C2 loaded D, and the gate bias sat behind a large RB. Fix:
    CD 8 fF, C2 18 fF, R2 200 kohm, RB 60 kohm.
23. **Hold step up to 1.9 mV at ff_cold.** Cause: a half-size dummy cancels too little charge when the source is
    a follower. Fix: the dummy at 0.62 of the switch.
24. **A StrongARM straight on DETI and SMP gave 2.5 to over 12 mV of systematic offset.** Cause: their source
    impedances differ, so the latch's kickback lands unequally; input RC filters did not cure it, and isolation
    switches let the floating gates drop 0.95 V and double-fire CMP at ff_cold. Fix: a resistively loaded preamp
    in front of the latch.
25. **Decision 2.3 ns with outputs stuck near mid-rail at ss_cold.** Cause: the pfet_01v8 cross-coupled pair's
    |VT| is about 1.1 V. Fix: lvt pfets in the latch.
26. **CMP glitch at ff_cold.** Cause: high-threshold buffer inverters fired on the common-mode dip of both latch
    outputs. Fix: low-threshold first inverters.
27. **About 5 mV of hysteresis.** Cause: the SR latch loaded the two latch outputs unequally, by its state. Fix:
    equal buffer inverters between them.
28. **Comparator offset at ss_hot: sigma 1.76 mV, mean 0.7 mV.** Cause: 60 kohm preamp loads. Fix: 90 kohm
    (sigma 1.37 mV, mean 0, 30 seeds).
29. **The crossbar moved 15 to 17% of (DETI - SMP) onto C_H at each swap.** Cause: 110 fF of preamp input
    capacitance (24/1 pair). Fix: an 8/1 pair (40 fF): 4.4% a swap, sigma 2.2 mV. What is left stands on the
    pending list (sample drift).
30. **Detector gate swing over 1 nVT.** Cause: RFOUT is about 62 mV at tt, and a 162 fF Cc put 50 mV on the
    gate. Fix: Cc 72 fF (40 mV; n is about 1.75 for this device, so nVT is about 45 mV at 27 C).
31. **A mismatch seed that did nothing (scratch runs).** Cause: an `.option seed=N` after the header's own
    `.option seed=1` has no effect. Fix: scratch mismatch runs drop the header's line; signoff sets the seed itself.

## Integration

17. **The search stopped 1.06 dB short of the best code at tt (trim bench, first whole-circuit run).** Cause:
    funl_bias's VBD came from a 1/1 diode, while the detector was designed around a 32/0.5 replica of its own
    device; with the wrong bias, DETI moved only about 2 mV over 4 dB of RF power, under the 4 mV of carrier
    and strobe ripple on DETI, so code 3 (1.06 dB better than code 2) tied and code 4 read worse. Fix: VBD's
    diode is the 32/0.5 replica (8 x 4 um) at 5 uA; the search then ends on the best code (trim, tt: code 3,
    loss 0 dB, tone gain 15.69 dB).

## RF path after the review of the first circuit (ground pins, hot coils, headroom, drawn core)

Scratch runs are `signoff sim` on copies of the configuration with one thing changed; "extracted" means the three
drawn leaves as signoff's extraction.

32. **S21 12.8 dB at ss_hot once the ground pins had their bondwires and the coils their temperature
    coefficient** (sp, ss_hot, best code 0; review S1 and S4 predicted 12.6). Cause: Ld's loss is 1.27 times
    larger at 105 C, and the old M1 (96 um) left the matched stage short of wT. Fix: see 33 and 34.
33. **More bias current bought no gain** (BT at 15, +17% of I_D: -0.1 dB at ss_hot). Causes: VCAS was pinned by
    its pfet feed out of headroom at 1.62 V (review S6: 1.49 V, 0.13 V across the feed), so M1's VDS fell as
    the current rose; and a matched inductively degenerated stage's gain goes as sqrt(wT / Ls), with Ct fixed by
    the input resonance, so current helps only through wT. Fix: VCAS's feed got its own low-overdrive gate line
    (PBC: a 10-unit pfet diode at 2.5 uA a unit from a new IREF mirror unit MN2), RC 13.3 kohm for M1's VDS
    0.40 V, M2 widened to 144 um (VGS2 about 0.1 V lower): 0.19 V across the feed at ss_hot (power bench).
    And M1 widened to 144 um with the gate-source capacitor MCX shrunk so that Ct stayed (gate width that
    replaces padding is wT for free): +1.4 dB at ss_hot at the same current.
34. **mu 0.998 near 2 GHz with the ground bonds** (tt and ff_cold, all codes). Cause: CVC, M2's gate
    decoupling, returned to VSS, where the load current's drop on VSS's bondwires (C2 resonates with them near
    2 GHz) reached M2's gate. Fix: CVC returns to VSSI, M1's own reference: mu 1.002.
35. **A negative input resistance near 9 to 11 GHz** (the sp bench swept to 20 GHz: mu -0.37 at 11 GHz on the
    schematic, -0.54 at 8.7 GHz extracted; on the extracted core the 0.1 to 6 GHz row read 0.96 at 6 GHz).
    Cause: the pad and clamps return to VSSI, which its three bondwires (0.33 nH) leave floating at those
    frequencies; M1's source current drives VSSI, and VSSI reaches RFIN through the pad's 218 fF. RG did nothing
    (15 ohm: no change), a resistor across Ls only halved it (25 ohm: -0.17), six VSSI bondwires left -5.5 ohm at
    RFIN. Fix: a series R-C from VSSI to VSS (9 ohm and 5 pF, drawn in funl_esd): mu 1.0029 or more from 0.1 to
    20 GHz at every corner, least at 0.1 GHz, for 0.1 dB of S21 at f0.
36. **The tank a code low on the extracted core** (ss best at code 0, tt between codes 2 and 3). Causes: the
    0.1 nH strap to funl_decap (S5), 0.2 pF more in the drawn bank at every code, and Magic's extraction of the
    divider's MIMs 4.7% high (see the pending list's tool note). Fix: Ld 2.0 to 1.75 nH: best codes 1 (ss), 3
    (tt), 6 (ff_cold).
37. **The input resonance inductive on the extracted core** (X +18.6 ohm at the antenna port at tt). Cause: the
    drawn pad, clamps and G wiring add about 50 fF to RFIN and G. Fix: MCX 15 to 7 um, placed so that S11 stays
    within 1.2 dB of its row both 40 fF below and above RFIN's value (review S3; 5 um had -8.19 dB at ff_cold
    with -40 fF).
38. **MCX at 7 um broke DRC** (via.5a, m2.5 at the ends of its strips). Cause: on a strip longer than 5 um,
    Magic's cut array for the via bar left its end cuts short of enclosure. Fix: the via bar stops at 5 um.
39. **The ESD cell's bench biased PAD at 0.6 V**, where the gate sits at 0.93 V (0.91 to 0.98 V over the
    corners). Fix: 0.93 V; the pad_cap window re-centred on the tt value at that bias (216.6 fF).
40. **detcomp's DETI did not settle** (0.40 mV between its last two windows at tt, over the bench's 0.3 mV). Cause:
    the bench's second sample and comparator had been moved onto the macro's VSS node, so their switching
    currents rode on the ground bondwires that the detector returns through. Fix: they sit on the macro's supply
    and the board's ground, a test fixture as before: 0.16 mV. (detcomp has had no second comparator since:
    it measures the macro's own in place; see "CI time and detcomp in place".)
41. **The whole-circuit transients three times slower on the extracted core** (detcomp 6 min 11 s a sample at
    tt against 2 min 1 s on the schematic). Cause: Magic extracts every finger as a device of its own: 379
    BSIM4 instances in the three drawn leaves where the schematic has 11. Fix: layout/merge_fingers.py merges
    the parallel fingers of each transistor of signoff's extraction into one multi-finger device (w and the
    diffusion areas summed, nf the count); S21 within 0.05 dB of the finger-by-finger netlist at tt; detcomp
    2 min 11 s.
42. **DETI's mismatch spread** (sigma 42 to 65 mV, first circuit) was put on funl_bias's VBD feed, one 1.6/0.5
    pfet. A single L 2 device of four times the area gave 17% more current at ss_cold than the 0.5 um bins of
    PB's diode (the bins differ over temperature). Fix tried: four in series of five 1.6/0.5 in parallel, the
    same W/L in the same bins (current +5 to +11% over the corners), 20 times the gate area. It took sigma only
    to 36 to 54 mV (run C4, 30 samples a corner): the feed was not most of it. What was left stood on the
    pending list (deti_spread) until run C12, where it is sigma 22 to 39 mV: no budget of the plan bounds it, and
    3 sigma below DETI stays above the 0.85 V that funl_sh's switches are sized for (ss_cold 0.94 V, sigma 22 mV;
    ss_hot 1.00 V, sigma 25 mV), so it left the list; the detector_step row, which the spread does not enter,
    holds.

## funl_esd, drawn (the RF pad, its clamps and the ground clamps)

The cell is drawn in the funl_esd section of layout/funl_core.tcl with the kit's generators (figures in this
section: PAD at 0.6 V, before note 39, and before the snubber of the next section). It has a 60 x 60 um met5 pad with a 54 x 54 um
glass opening; one column of clamps sits beside the pad. Its ports are PAD VDD VSSI VSS. MN1, MP1, MN2 and MN3 are
each 28 x 5 um at L 0.18. MN2 and MN3 are the back-to-back ground clamp, each 140 um: a zap from PAD to the VSS pin
passes through MN1 and then through this pair at the same current. The only body ties are the guard rings: the
substrate is tied to VSSI, and MP1's n-well to VDD. CPAD (the ideal 90 fF) is gone from the schematic, and the pad's
capacitance now comes from extraction. The area is 5790 um2 (96.5 x 60 um).

Figures. All come from the extracted layout unless marked schematic. They were made by
`signoff run signoff/funl_esd.toml`, which gave SIGNOFF PASS (KLayout and Magic DRC clean, LVS unique match), and by
`signoff sim signoff/funl_esd.toml esd_cap --corner C`.

| corner | PAD capacitance at f0 (fF) | positive zap to VDD: Ron, V at 100 mA | negative zap from VSSI: Ron, V at -100 mA | VSS above VSSI (MN3) | VSS below VSSI (MN2) |
|---|---|---|---|---|---|
| tt | 218.5 | 3.16 ohm, 1.33 V | 2.00 ohm, -1.08 V | 14.5 ohm, 2.37 V | 1.29 ohm, -0.99 V |
| ss_hot | 228.5 | 3.30 ohm, 1.26 V | 2.12 ohm, -1.01 V | 17.4 ohm, 2.65 V | 1.39 ohm, -0.91 V |
| ss_cold | 226.0 | 3.04 ohm, 1.39 V | 1.95 ohm, -1.13 V | 13.3 ohm, 2.27 V | 1.23 ohm, -1.05 V |
| ff_cold | 208.2 | 3.05 ohm, 1.39 V | 1.98 ohm, -1.12 V | 12.3 ohm, 2.13 V | 1.27 ohm, -1.05 V |

- The row pad_cap was set 40 fF either side of the tt value; with PAD at the gate's 0.93 V (note 39) it is 176.6 to
  256.6 fF around 216.6 fF, and it holds at all four corners.
- Ron is the DC slope between 50 and 100 mA, with the macro unpowered. The kit's models have no snapback, so a
  positive zap from PAD to VSSI does not show in DC.
- How the tt capacitance splits up:
  - Magic's wiring capacitance on PAD is 99.3 fF: 67.8 fF to VSSI, 31.4 fF to VDD and 0.1 fF to VSS.
  - The pad itself is about 31 fF of that. This figure comes from a scratch extraction without the pad's met5, which
    brought PAD to VSSI down from 67.8 to 37.1 fF.
  - The rest of the wiring is the clamps' own metal, about 68 fF. Most of it is the side capacitance between the
    generator's adjacent source and drain strips, about 0.76 fF per pair, or about 21 fF per clamp.
  - The clamps' junction and overlap capacitance from the models is about 119 fF. The schematic alone, without a
    pad, gives 118.0 fF (`... esd_cap --corner tt --schematic`).
- Before the drawing, the estimate was 118 + 90 = 208 fF. The drawn cell is 10.5 fF above that, inside the match's
  +/-40 fF window.
- The clamp pair bridges the two grounds with 0.34 pF at tt, most of it MN3's gate over its VSSI body. That is
  390 ohm at f0, against the 7.7 ohm of a 1 nH bond. This figure comes from a scratch ngspice .ac on
  build/extracted/funl_esd.spice.

Failures met, with cause and fix:
- **The clamps were placed at twice their coordinates.** Cause: Magic's `box values` reads bare numbers in lambda
  (0.01 um) but returns internal units (0.005 um). Fix: every coordinate is now given with the um suffix, and the
  placed box is read back and scaled by `cif scale out`.
- **The first extraction gave 227 fF.** Cause: full-width m2 bars over each half of a clamp put PAD's m2 over the
  source strips of VSSI and VDD. Fix: each strip now climbs to its own 0.3 um m2 finger in its own half, and the
  fingers join past the guard ring. This gave 218.5 fF.
- **DRC errors.** Fixes, by rule:
  - Magic via.5a (928 errors): the via1, 0.26 um wide, sat on the generator's 0.23 um m1 strips. The m1 under each
    via was widened to 0.26 um and carried 0.05 um past the via's ends.
  - met2.3a/b and KLayout m2.3ab: finger tips of the two nets were 0.2 um apart, beside bars over 3 um wide. The tips
    are now 0.4 um apart.
  - m2.2: the via strip on the ring stopped 0.07 um short of the end fingers. It now covers them.
  - m2.7: small holes formed between the ring's via strip, the fingers and the bar. The bar now covers the ring.

Open:
- **The ground clamp is lopsided.** With VSS above VSSI, only MN3's channel conducts (14.5 ohm at tt). The other
  way, MN2 and the junctions on the VSS side conduct (1.3 ohm). A kit p+/n-well diode with its p+ on VSS and its
  n-well on VSSI would give a junction that way too. It was not tried.
- **DC Ron depends on the netlist.** The schematic with nf=28 gives 14.9 ohm (positive) and 9.9 ohm (negative) at
  tt; the extracted 28 devices of W 5 give 3.2 and 2.0 ohm. The forward junction current differs: the extracted
  perimeter is 5.3 um per finger side, against the schematic formula's 74 um for the drain. So these figures come
  from the model's junction description, not from ESD data.
- **No ESD-specific layout.** The generator's minimum-spaced fingers with 0.23 um m1 strips have no drain ballast
  (no silicide block). Their robustness is not shown, and the kit gives no snapback model.

## funl_esd: the damping R-C between the ground pins (note 35)

**Why.** S-parameters of the whole circuit, swept to 20 GHz on the extracted core, showed a negative input
resistance at RFIN near 9-11 GHz (mu down to -0.54, |S11| 1.001). The pad and clamps return to VSSI. Its three 1 nH
bonds let VSSI float at those frequencies, and M1's source current drives it. An ideal 10 ohm and 5 pF in series from
VSSI to VSS were tried in a scratch copy of the top. With it, mu stays above 1.003 from 0.1 to 20 GHz at tt
and ss_hot, for about 0.1 dB of S21 at f0.

**What is drawn.** The new devices are VSSI - CD - SNB - RD - VSS, plus DD. They sit in a column to the right of the
clamps, in the funl_esd section of layout/funl_core.tcl (procs funl_esd_dev and funl_esd_snub). The cell grows from
96.5 x 60 um to 168.5 x 60 um, and funl_esd.area_um2 is 10110.
- **CD**: one 50 x 50 um cap_mim_m3_1, 5.04 pF nominal (±11.5% at the cap corners). Its bottom plate (m3) is on VSSI
  and joins the VSSI bus in m3, so the plate's capacitance to the substrate (also VSSI) is shorted. Its top plate
  (m4, SNB) leaves on the right in m4.
- **RD**: res_generic_po, W 38 um and L 7.1 um. The model gives 9.0 ohm at tt, and 7.9 to 10.4 ohm at the res
  corners. Each head has 111 poly contacts, and Magic's tech file puts 152 ohm on each contact. Together they add
  about 2.7 ohm, which no simulation sees, so the real resistor is about 11.7 ohm. Both values are within 20% of
  10 ohm. The resistor is wide and short so that the contacts stay a small part of the total.
- **DD**: diode_pd2nw_05v5, 4 p+ stripes of 2 x 10 um (80 um2, 96 um of edge), with p+ on VSS and the n-well on VSSI.
  Before it, the VSSI-VSS clamp pair conducted only through MN3's channel when VSS was above VSSI. DD adds a junction
  for that direction, at a cost of 16 x 13 um. Its n-wells, its substrate ring and RD's ring all tie to VSSI. VSSI
  is the only net that taps the substrate.

**Figures.** They come from the extracted layout. `signoff run signoff/funl_esd.toml` gave SIGNOFF PASS: KLayout and
Magic DRC clean, LVS match, and pad_cap met at all four corners. The other figures are the same run's esd_cap prints
(build/signoff/funl_esd/spec/esd_cap/CORNER/run.log).

| corner | pad_cap (fF) | Z(VSS to VSSI) at 10 GHz (ohm) | Z at f0 (ohm) | VSS above VSSI: V at 100 mA, Ron | VSS below VSSI: V at -100 mA, Ron |
|---|---|---|---|---|---|
| tt | 216.6 | 7.23 - j4.49 | 7.64 - j22.9 | 0.995 V, 0.54 ohm (was 2.37 V, 14.5 ohm) | -0.99 V, 1.29 ohm |
| ss_hot | 226.6 | 8.63 - j5.26 | 9.51 - j20.7 | 0.83 V, 0.63 ohm | -0.91 V, 1.39 ohm |
| ss_cold | 224.2 | 7.88 - j4.60 | 8.43 - j20.7 | 1.11 V, 0.47 ohm | -1.05 V, 1.23 ohm |
| ff_cold | 206.6 | 6.05 - j4.20 | 6.25 - j25.4 | 1.11 V, 0.50 ohm | -1.05 V, 1.27 ohm |

- PAD's capacitance did not move (216.6 fF at tt, as before), and the pad_cap window was left as it was.
- Extraction adds 0.24 pF from SNB to VSSI, in parallel with CD, and 0.12 pF from VSS to VSSI.
- Both real parts are below RD's 9 ohm. The clamp pair's 0.34 pF and DD's junction shunt the series R-C.
- The positive-zap and negative-zap figures from PAD are unchanged.

**Failures met, with cause and fix.**
- **MIM plate too close to the VSS bus** (KLayout capm.2b_a, 1.2 um; Magic capm.11, 1.34 um). CD's m3 plate stood
  1.0 um above the VSS bus's m3. Fix: CD moved up 0.5 um, so the gap is now 1.5 um.
- **The ground-pair DC sweep hung at -40 C.** The current sweep through DD failed every DC point in ngspice's
  HSPICE mode (ngbehavior=hsa, which signoff's .spiceinit sets). Each point fell back to a transient operating
  point, and the cold corners ran for more than 15 minutes. The lone diode showed the same failure, so the cause is
  the kit's pd2nw model at cold in that mode. Two things did not help: rshunt, itl1/itl2 and gmin options, and a
  1 Mohm bleed. The hvt diode converged, but its GDS round trip split each stripe into pd2nw_05v5 and _05v5_hvt
  pieces, so LVS failed, and it was dropped. Fix: the bench now sweeps VSS in voltage (-1.8 to 1.8 V) and reads the
  voltage at ±50 and ±100 mA. The whole spec step now takes 42 s with no transient fallback.
- **The layout script stopped on the rotation.** `$orient` with "clockwise 90" is not a command name, so the call is
  now `eval $orient`. Magic still exited 0, and make kept the stale GDS (see the open items).

**Open.**
- **Contact resistance.** RD's contacts (about 2.7 ohm) are not in any simulation.
- **DD's resistance is not real-world.** DD's 0.5 ohm comes from the kit's model alone. The n-well's spreading
  resistance under the stripes (950 ohm/sq) is not in it, so expect a few ohm.
- **Whole-circuit mu with the drawn R-C**: 1.0029 or more from 0.1 to 20 GHz at every corner (`signoff sim
  signoff/funl.toml sp --corner C --at fwide=20e9`; doc/records/mu_20ghz.md).

## funl_bank, drawn

the funl_bank section of layout/funl_core.tcl draws the cell with the kit's generators. It has one unit cell, funl_bank_unit: a 15 x 15 um
cap_mim_m3_1 above its 120 um switch (nfet_01v8, 24 x 5 um, L 0.15, with a substrate ring). That cell is placed 7
times at an 18.1 um pitch (unit 0 for bit 0, units 1-2 for bit 1, units 3-6 for bit 2) and every switch faces the
same way.
- D is a met4 + met5 bus along the top edge, 5 um tall and the full width, joined to every top plate over 14.6 um.
- The bottom plates are the X nodes; the plates of one bit are joined in met3.
- Below the row run the VSS bus (met2), the B0..B2 lines (met3) and one res_high_po a bit (25 snake segments),
  then the VDD bus (met1). Each resistor is reached from its bit's plate by a met4 drop.
- The substrate ties are the switch and resistor rings, all on VSS. There is no n-well.

The cell is 125.5 x 51.3 um (6436 um²). The schematic did not change.

Figures are on the extracted cell (`signoff run signoff/funl_bank.toml`, SIGNOFF PASS), in benches/blocks/bank_tune.sp.
That bench holds the bank in its tank: Ld 2 nH at Q 12, funl_core's C1/C2 divider as kit MIMs into 50 ohm, and
0.11 pF of the rest of D.

| corner | tune_pct | c code 0 / code 7 (pF) | f0 code 0 / code 7 (GHz) | switch Q (code 7) |
|---|---|---|---|---|
| tt | 17.98 | 0.546 / 3.393 | 1.309 / 1.110 | 42.9 |
| ss_hot | 18.31 | 0.584 / 3.803 | 1.236 / 1.045 | 26.0 |
| ss_cold | 18.17 | 0.582 / 3.807 | 1.241 / 1.050 | 38.3 |
| ff_cold | 17.67 | 0.509 / 3.006 | 1.390 / 1.181 | 77.0 |

The bank's capacitance at 1.2276 GHz, tt, codes 0 to 7: 0.546, 0.948, 1.360, 1.760, 2.182, 2.583, 2.994 and
3.393 pF. The schematic gives 18.71% at tt and 18.45% at ff_cold (`signoff sim ... --schematic`).

Failures met, each with its cause and fix:

1. **capm.11, 292 errors in Magic's DRC.** Cause: a 17.4 um pitch left 0.74 um between one bit's capm and the next
   bit's bottom plate. capm.11 wants 1.34 um from a capm to any met3 other than its own plate. Fix: an 18.1 um
   pitch.
2. **met4.5b / m4.5ab, 7 errors (both decks).** Cause: the D bus is wider than 3 um, so it needs 0.4 um of space,
   but it was 0.36 um from the caps' met4 bottom-plate contact strips. Fix: the bus moved up 0.1 um.
3. **LVS: resistor length 186.16 um against 190.** Cause: Magic extracts a snake resistor shorter than nx x l (25
   segments of 7.6 um). Its length also jumps by about 3 um when l sits on an odd 0.005 um step (7.755 um gave
   193.08, 7.75 gave 189.91). Fix: l = 7.75 um on the 0.01 um grid, which extracts as 189.9 um.
4. **Extracted parasitics take 0.7% of the tuning and move the tank down.** Cause: 32 fF a unit from X to VSS, 18
   fF of it the coupling between the finger strips. The switch keeps its full-length met1 strips, because shorter
   strips would put about 3 ohm of local-interconnect resistance in series with each unit. Adding 22 fF from D to
   VSS, code 0 rises from 0.33 to 0.55 pF and code 7 from 3.21 to 3.39 pF. The row still holds (worst 17.67% at
   ff_cold), but the tank now centres between codes 2 and 3 at tt (it was between 3 and 4). Fix, for the top
   level: take about 0.2 pF out of the fixed tank (the C1/C2 divider) to recentre.
5. **Bench: `$f0_{$k}` gave "no such variable".** Cause: ngspice's control language has no indirect variable names.
   Fix: each code's figures are printed inside the loop, and codes 0 and 7 are kept in plain variables.
6. **The bank's bench kept a tank the product had left** (the table above: Ld 2 nH, 0.11 pF of the rest of D).
   Cause: Ld went to 1.75 nH with a 0.1 nH strap in series, and the drawn core added 81 fF of wiring at D (to N1,
   VSSI and VCAS), after the bench was written; the tuning row reads the ratio of two codes, so the coil did not
   show, but the fixed capacitance lowers it. Fix: the bench's tank is the product's (1.85 nH, 0.17 pF of the
   rest of D with the drawn wiring); the worst tuning moved from 17.67% to 17.52% (ff_cold, run C6), still above
   17%.

## funl_core, drawn

the funl_core section of layout/funl_core.tcl: one proc, `funl_core_draw`, in Magic Tcl. It uses the kit's generators: nfet_01v8 for
M1, M2 and MCX, cap_mim_m3_1 for one 30.6 um unit, placed 17 times, and a 30 um unit for CVC. Every size is a
variable at the top of the script. Floorplan, y up:
- two rows of C2 (6 + 6 units);
- the OUT strap (m4) between them and the C1 row (5 units), which joins C1's bottom plates (an m3 sheet, with a
  via3 row) to C2's top plates (m4 tabs);
- the D strap (m4), with an m5 D sheet over the whole C1 row;
- the top row: MCX, M1 over M2, and CVC.

M1 is 50 fingers of 3 um. The two end fingers are dummies, and each dummy's gate head is bridged on m1 to its S
strips. A 3 um m2 S bus runs above M1. M1's N1 strips run down on m2 into one m2 N1 plate, about 2 um from M2's
sources. M2's drains run down into a 2 um m2 D bus, which goes up through via2 and via3 to the D strap. Both gate
combs are m1 bars: G is fed from the left through MCX's bars, and VCAS leaves on the right through a stack from m1
to m5 to CVC's top plates. A p+ tap ring with m1 (VSSI) runs round the transistors. CVC's bottom plates reach the
ring through an m1 to m3 stack. The ports are labelled on metal: G on m3, S on m2, D on m5, OUT on m4, VCAS on m5,
VSSI on m1 and VSS on m3.

Failures met, with cause and fix:
1. **The dummies were not dropped by LVS.** With the gate on VSSI (D = S = S, G = VSSI) signoff reported
   "nfet_01v8: 4 in the layout, 3 in the schematic (parallel ones as one); in the layout, port S also has 2
   nfet_01v8 source/drain; ... port VSSI ... also has 1 nfet_01v8 body, 1 nfet_01v8 gate". Cause: only a fully
   shorted dummy is dropped. Fix: each dummy's gate is bridged to its own S strips (G = D = S = S, off at
   VGS = 0), and LVS now drops them. The schematic is unchanged.
2. **VCAS did not reach M2's gates** (LVS: "port VCAS lacks 1 nfet_01v8 gate", so all 48 gates were on a
   floating net). Cause: the halves of the m1 to m5 stack were 0.7 um wide, too narrow for a via4 cut (0.8 um),
   so Magic drew no via4. Fix: the stack is 4 um wide.
3. **DRC via2.5, m3.4 and via2.4a on stacked vias.** Cause: via1 and via2 (and via2 and via3) painted on the same
   box left too little m2 or m3 round the upper cuts at the box's edges. Fix: `funl_core_stack` puts the odd
   and the even vias side by side on the metal pads.
4. **DRC m1.6 and m1.1.** Cause: each dummy's gate head was a lone 0.067 um2 piece of m1, and the first bridge
   left a 0.035 um sliver of m1 below the next strip. Fix: the bridge runs to that strip's far edge.
5. **The schematic changed while the cell was being drawn** (M1 and M2 at 144 um in 3 um fingers, MCX at 15 um
   in 3 fingers, CVC returned to VSSI; later MCX at 7 um in one finger, note 37). Fix: the size variables were updated; CVC's bottom plates now tie to the
   VSSI ring, and the VSS riser up the last column was removed.
6. **The D strap was resistive.** The m4 strap alone (2 um by 168 um) puts an estimated 0.15 ohm in series with
   C1's branch. That is a parallel loss of about X_C1^2 / r = 1.3 kohm at D, worth about 0.9 dB of gain
   (estimate; the extraction has no R). Fix: an m5 sheet over the C1 row, with via4 on every C1 top plate. It
   adds 28 fF from D to OUT.

Figures (extracted layout unless marked; parasitics "c"):
- `signoff run signoff/funl_core.toml`: SIGNOFF PASS. DRC is clean in KLayout and Magic, LVS matches, and the gm
  row is met at all four corners. Wall time is 11.7 s on the final run (DRC 11 s, LVS 2 s, pex 2 s, spec 3 s);
  earlier runs took 14 to 17 s.
- gm row (`core_gm.gm_ms`, min 25 mS, measured at I_D 6.75 mA with M1 at VDS 0.40 V):

  | corner | tt | ss_hot | ss_cold | ff_cold |
  |---|---|---|---|---|
  | extracted (mS) | 42.10 | 34.89 | 45.92 | 49.53 |
  | schematic (mS) | 40.77 | 33.92 | 44.41 | 47.75 |
  | VG, extracted (V) | 0.945 | 0.971 | 1.000 | 0.922 |
  | VCAS, extracted (V) | 1.337 | 1.382 | 1.414 | 1.289 |

  The schematic figures come from `signoff sim signoff/funl_core.toml core_gm --corner C --schematic`. At
  ss_hot, 96 um in 2 um fingers gives 23.7 mS on the same bench (from a scratch copy of the netlist).
- Area: 27,417 um2 (204.76 by 133.90 um; funl_core.area_um2).
- Extraction: `signoff extract signoff/funl_core.toml funl_core` takes 1.9 to 2.7 s.
- Wiring capacitance in build/extracted/funl_core.spice, per port, to all the other nets (each is an AC ground
  in use, except N1):
  - G: 33.1 fF (S 11.6, VSSI 12.0, N1 7.4, VCAS 2.1).
  - S: 56.4 fF (N1 38.3, G 11.6, VSSI 6.3).
  - D: 547 fF (OUT 466, N1 38.5, VSSI 26.3, VCAS 15.9).
  - OUT: 1641 fF (VSS 1080, D 466, VSSI 95).
- Port capacitance at f0 at tt, 6.75 mA, the other ports at AC ground (scratch deck), schematic against
  extracted:

  | port | schematic (fF) | extracted (fF) | change |
  |---|---|---|---|
  | G | 268.0 | 307.9 | +39.9 fF (+15%) |
  | S | 237.8 | 341.0 | +103 fF |
  | D | 9534 | 10048 | +514 fF |
  | OUT | 32149 | 33790 | +1641 fF |

- C1 and C2 as extracted, at tt: C1 = 5 x 1.896 pF + 0.466 pF = 9.95 pF (+4.9%), and C2 = 12 x 1.896 pF +
  1.080 pF = 23.83 pF (+4.7%); OUT to VSSI adds another 95 fF. The ratio (C1 + C2) / C1 is 3.395 against the
  schematic's 3.400.

Open points when the cell was first drawn, and where each went:
- **Magic's over-count on the MIM units.** Magic's kit tech counts m4 over m3 (84 aF/um2) under every MIM top
  plate, although capm lies between the two. A lone 30.6 um unit extracts with 82 fF between its plates on top
  of the model's 1.896 pF (+4.4%). As a result, C1, C2 and CVC all read about 4.7% high in every extracted bench,
  and the tank centre reads about 2.3% low. This is likely an extraction artefact; funl_bank's units are
  affected the same way. Where it went: signoff/pending, tool_mim_overcount; the circuit is centred on the
  extraction (note 36).
- **S's junction area is counted twice.** Magic's netlist puts the whole S net's diffusion (as = 32.41 um2,
  ps = 222 um) on one MCX finger, while M1's fingers keep their own shares. With the wiring capacitances
  removed, the extracted netlist gives S 316 fF against the schematic's 238 fF, and G, D and OUT within 2 fF.
  Most of S's +103 fF is therefore this double count (about 28 um2 and 190 um of junction), not wiring.
  Where it went: signoff/pending, tool_mcx_junction; the input match is centred with it in.
- **G's extra 40 fF changes the input match.** Of it, 11.6 fF is G to S, which adds to Ct (0.25 pF, +4.6%),
  and about 21 fF goes to VSSI, N1 and VCAS, which acts like Cp. Both move the input resonance, which has a
  +/-3.5% budget: MCX may need about 12 fF less. Most of this capacitance is the fringe between the gate poly
  and the contact strips inside the generator's fingers, not the straps. Where it went: MCX from 15 to 7 um
  (note 37).
- **The drawn G bars add gate resistance.** They are m1, 0.5 um by 24 um, fed from the left: an estimated 1 ohm
  in series with the gate, plus about 0.5 ohm from MCX's bars. Where it went: funl_analog's RG estimate, 6.7 ohm
  of fingers and 1.5 ohm of bars, 8.2 ohm.

## The supply clamp (funl_clamp) and the ground diodes (reviews C2, C5)

funl_clamp (xschem/funl_clamp.sch) is an RC-triggered clamp between VDD and VSS: RT (res_high_po, 420 um at
0.69 um, 198 kohm) from VDD to TRG, CT (one 50 x 50 um MIM, 5.03 pF) from TRG to VSS, three inverters (INVA,
INVB, INVC) and MCL, 2.56 mm of nfet_01v8 at L 0.18, gate GCL. It sits in spice/funl_analog.spice and so in every
bench. The strike path for a positive strike on RFIN against VSSI runs through MP1's diode, this clamp and
funl_esd's DD; the path the other way between the grounds through DN. Both diodes are new (funl_esd, 864 um of
edge each). The short rows (benches/blocks/clamp.sp: a 2 V step, a 10 us ramp to 1.98 V and a strike on the
powered clamp, each with the 1 nH VDD bond and funl_decap) are rows of the project's own in signoff/funl.toml;
the strikes between pins of the whole macro are a record (make record-hbm, doc/records/hbm.md). Every strike
figure is an estimate: the kit's BSIM4 models have no snapback and no heating, and its diode model no series
resistance that limits it at an ampere.

Sizes, from scratch runs of 2026-12-25 (funl_clamp and funl_decap behind the 1 nH bond):
- MCL: the kit's model in a DC sweep with Vgs = Vds gives 0.42 A per mm at 2 V and 0.62 A at 2.5 V at ss_hot
  (0.53 and 0.78 at tt). 2 mm held a 2 kV strike between VDD and VSS to 2.48 V at ss_hot, against the 2.5 V aim:
  no room for RFIN's path, where MP1's diode and DD take about 1 V each of RFIN's 4.5 V. At 2.5 mm it was 2.17 V.
  2.56 mm is four devices of 32 fingers of 20 um.
- RT x CT 1.0 us at tt (0.75 us with res and cap low, 1.27 us with both high).

Failures met, each with its cause and fix:

1. **The clamp rang and retriggered after a 2 V step.** With INVC 40/20 um and no feedback, MCL drew 0.85 A from
   the step through the 1 nH bond; as TRG crossed INVA's threshold GCL fell slowly through the middle, VDD's
   ripple moved INVA's threshold (INVA runs from VDD), and VDD rang between 1.4 and 2.7 V for a microsecond
   against funl_decap with GCL near 1 V. Cause: the RC trigger reads VDD's rate of change, so in the window where
   TRG sits at the threshold any ringing on VDD turns MCL on again, and a fast cut of 0.85 A in 1 nH kicks VDD by
   I (L/C)^0.5, about 1.5 V. Fix: MFB (0.42/1, N1 to VSS, gate N2) makes the decision one edge, and MNC weak
   (0.42/5) lets GCL fall over about 200 ns, so L di/dt stays at millivolts. Rows clamp_step_ring (VDD's peak
   after the step) and clamp_step_end.
2. **A hot power-up ramp fired the clamp.** With INVA 2/0.42 (trip high, for a long on-time), a 10 us ramp
   drew 9.5 mA at ss_hot: near VDD = 0.5 V, TRG's lag of RT CT times the slope (about 0.2 V) is almost half of
   VDD, and hot subthreshold currents let INVA read it as a strike. A balanced INVA (1/1) still drew 2 mA. Fix:
   INVA 0.5/4 (nfet 8 times the pfet): 2 uA at ss_hot and 4 uA at tt and 105 C (scratch runs, RT 400 um).
   Row clamp_ramp_peak.
3. **The on-time at ff_cold was 0.46 us**, under the 0.5 us aim, with RT x CT 0.95 us and MNC 0.42/3: res and cap
   low shorten RT x CT by a quarter, and INVA's low trip (from 2.) takes 0.4 of it. The scratch runs had used the
   typical res and cap. Fix: RT 420 um (RT x CT 1.0 us, the top of the 0.75 to 1 us that review C5 allows) and
   MNC 0.42/5: 0.59 us at ff_cold (row clamp_on_time).
4. **The kit's model found no bin for MCL as one device** ("could not find a valid modelname"): an instance of
   nfet_01v8 takes at most about 1000 um of total width (1000 um simulated, 1020 did not, whatever the finger
   count). Fix: MCL as mult 4 of 640 um in the schematic; layout/merge_fingers.py splits a merged group wider than
   1000 um into equal instances (m = 4 here), with tests.
5. **The ground diodes took mu under 1.** DD and DN first had 800 um2 each (stripes 2 um wide): 1.8 pF between
   VSS and VSSI, and at ff_cold the sp bench's least mu fell from 1.0032 to 0.960 near 3.6 GHz (extracted funl_esd,
   with funl_clamp as its schematic). With funl_esd's schematic in scratch variants: both diodes 0.951 near 3.7
   GHz; DD alone (0.68 pF) or both at 80 um2, 1.0032; so DN was the one. Cause: the capacitance between the grounds closes a loop through the two
   grounds' bondwires near 3.7 GHz. Fix: stripes 0.5 um wide with the same edge (864 um each): 269 and 212 um2,
   about 0.6 pF in all; mu 1.0032 again. The edge, not the area, sets the forward current of the kit's diode model
   at these currents (1.33 A at 1.01 V at tt with 800 um2 or with 200 um2, the same edge) and carries a strike's
   current in the junction.
6. **detcomp's mismatch runs stopped in ngspice.** With funl_clamp in the macro, 7 of detcomp's 120 runs (tt, ss_hot
   and ss_cold samples) stopped at the sample's edge at 150 ns (time step too small, in the first CI run with the
   clamp). Fix: the first transient's largest step from 20 to 10 ps; the failed samples then ran (tt 23, ss_hot 4,
   ss_cold 27 rerun by hand; Gear integration also worked, and was not taken).
7. **The strike record's runs stopped in ngspice** (21 of its 24 runs in the first record, commit fe49bb1). Found
   one cause at a time in scratch copies of a run's deck (pair 2, +2 kV, tt), then in the whole record:
   - The charged 100 pF, held by .ic behind a switch, failed the operating point in several runs. Fix: a 2 kV
     step in series with the 100 pF uncharged, the same circuit from the switch's closing on.
   - The kit's diode subcircuits set rs_int (981 pohm for diode_pw2nd_05v5, 600 pohm for diode_pd2nw_05v5), which
     ngspice builds as an internal node behind 1e9 S or more. With funl_esd alone in the macro the step still
     collapsed at 1.06 ns; with rs_int = 0 on every diode (as the kit's own ESD diode subcircuits set it) the whole
     macro ran the 600 ns in 4 s. Fix: layout/merge_fingers.py writes rs_int=0 on every kit diode of an
     extraction (funl_esd's 32), and the bench's own diodes carry it.
   - The bench's own diodes (jdiode), left behind 1 Mohm when off, put a node between that drifted and stopped
     negative strikes. A first fix shrank them to 1e-6 um2 instead; with no series resistance they still carried
     most of the strike at 1.75 V forward: ammeters in a scratch copy (pair 2, +2 kV, tt) read 56 mA in MP1, 6 mA
     into M1's gate and 0.2 mA in RB, of 1.24 A, and the record's "transistor models alone" rows read 4.8 V on RFIN.
     Fix: m = jdiode, which leaves them out (0) or in (1).
   - Left as it is: the kit's diode_pw2nd_05v5 (php 0.2 V) steps its charge where its forward bias crosses 0.1 V.
     A one-diode deck (13.25 um2, 54 um, driven from 0.09 to 0.11 V in 100 ns at a 0.1 ns step) reads -4.2 nA
     and then +-12.4 uA alternating from 0.1 V on; diode_pd2nw_05v5 driven across its 0.37 V shows no step.
     Where a floating net drifts across it slowly (VSSI against VSS with a negative strike on RFIN, DN; RFIN
     with the diodes in a VDD strike), no time step converges. With the transistor models alone RFIN runs to
     tens of volts in the first nanosecond (MP1's drain behind the models' fixed 50 ohm body network) and the
     step collapses there. The record (commit in doc/records/hbm.md) has figures for 7 of the 12 runs with the
     diodes and 2 of the 12 without; signoff/pending, hbm_strike_record.
   - Not in any netlist: funl_esd taps the p-substrate at VSSI, funl_clamp and funl_bank at VSS, so in silicon
     the two grounds meet through the substrate's resistance, which the leaves' separate extractions leave out.
     It would hold the floating ground in these strikes and adds a path between the grounds; it is listed on
     signoff/pending (substrate_between_grounds).

## funl_clamp, drawn (the supply clamp)

The funl_clamp section of layout/funl_core.tcl draws xschem/funl_clamp.sch (RT 420 um, MNC 0.42/5) in one proc,
`funl_clamp_draw`. MCL is drawn finger by finger, because the kit's generator puts the drain contacts as near the
gate as the source's. The inverters, RT and CT come from the kit's generators. Floorplan, left to right:
- a VSS join (m2 and m3, 5 um wide);
- MCL in its two rings. It is two rows of 64 fingers of 20 um at L 0.18 (138.5 um long): row B with its drains
  up, row A above it with its drains down;
- the inverters' column (INVC, INVB, MFB, INVA: pfets above, nfets below), with RT above it;
- CT (50 x 50 um), whose bottom plate (m3) joins the two VSS sheets on the right.

**Drain ballast.** Each drain is 3.67 um wide with one contact column in its middle, 1.75 um from both gate edges.
The sources' contacts sit at the rule's 0.06 um. A finger's drain current crosses 1.75 um of n+ diffusion, 20 um
wide: 0.0875 squares, about 10 ohm at the kit's 120 ohm/sq (res_generic_nd's rdn). That is 0.1 V at a finger's
10 mA share of 1.33 A; over all 128 fingers it is 0.08 ohm, about 0.1 V on the clamp's voltage (estimate: the
extraction has no R).

**Buses and rings.** Every drain and every source has its own m2 strip over its whole 20 um finger. The strip runs
into its m2 bus and goes through via2 into its m3 sheet over the finger's half nearer that bus.
- VDD: an m2 bus 10.4 um wide between the rows, and an m3 sheet 30 um wide over both drain halves.
- VSS: m2 buses of 10.4 and 9.4 um under and over the rows, and m3 sheets of 20.5 and 19.5 um over the source halves.
- Both nets' buses run the whole length of MCL and on over the inverters: VDD over the pfets, VSS under the nfets.
- A p+ ring (VSS) runs round MCL, with a p+ bar between the rows so that every n+ of MCL is within 15 um of a tap
  (Magic's LU.2).
- Outside the p+ ring, an n-well ring (VDD) collects what MCL's drain junctions inject into the substrate when a
  negative strike on VDD forward-biases them.
- GCL: poly bars join the gates at both ends of each row, with contacts over every drain to an m1 bar. The four
  bars meet m1 risers at both ends, and GCL leaves on the right in m1, over the rings' li, to MPC and MNC.

**Figures** (RT 400 um and MNC 0.42/3, as first drawn; the run at the final sizes is in the README). `signoff run signoff/funl_clamp.toml` gave SIGNOFF PASS: KLayout and Magic DRC clean, LVS match, and
clamp_leak met. The area is 17,056 um2 (236.9 x 72.0 um).
- MCL's line in build/extracted/funl_clamp.merged.spice is w=640 l=0.18 nf=32 m=4; RT extracts as l=420.01 (400.01 when it was drawn at 400 um).
- clamp_leak (uA at 40 us): tt 0.0047, ss_hot 0.079, ss_cold 0.00044, ff_cold 0.0015.
- The ramp's peak current is 2.3 to 2.6 uA. It is the charge of CT through RT and of MCL's drain junctions.
- Wiring capacitance (funl_clamp.wiring_fF 1626 fF): VDD to VSS 946 fF, VSS to GCL 291 fF, VSS to TRG 227 fF,
  VDD to GCL 139 fF.
- VDD's capacitance at tt, 1.8 V, 100 MHz (scratch .ac): 5.50 pF extracted against 1.07 pF for the schematic.
  About 3.4 pF of the difference is the ballasted drains' junction: their area is 36.7 um2 a finger, against the
  schematic's 5.8 um2.

**Failures met, with cause and fix.**
- **RT extracted as 397.2 um with 20 segments of 20 um.** Cause: Magic counts the snake's bends shorter than their
  centre line. Fix: segments of 20.14 um (400.01 um), on the 0.01 um grid; 21.14 um (420.01 um) since RT
  was lengthened to 420 um.
- **Magic m1.6 (least area) on MPB's, MPA's, MNB's and MNA's unused gate contacts** (0.29 x 0.23 um of m1 each).
  Fix: each contact's m1 is grown to 0.29 x 0.325 um.
- **Magic capm.11: the TRG stack's m3 stood 1.0 um from CT's capm.** Fix: the stack moved left, so the gap is now
  1.7 um.

## The trim bench: residual, stored code, EN step (review S2; second review, cases 2 and 3)

1. **The trim deck's filled tokens broke its own comment lines.** Cause: the driver replaced its tokens
   (T_OFF, SEARCH_MEAS ...) everywhere, comments included; SEARCH_MEAS is several lines, so filling it inside
   the header comment left live `meas` lines outside `.control`. Fix: comment lines keep their words, and a
   test fills the template for each run and finds no token left outside comments.
2. **A second transient overwrote the first one's RFOUT file.** Cause: every run of tran.sp wrote rfout.dat,
   so the stored-code run erased the search's waveform before anyone could read it again. Fix: each run
   writes NAME_rfout.dat beside NAME.sp and NAME.log.
3. **A trim run that spans an edit of the circuit mixes two circuits.** Seen at tt: the search transient
   (started 03:22) read 16.96 dB of tone gain at code 3, while the stored-code transient and .ac of the same
   run (started 03:30) read 15.77 and 15.66 dB at code 3; code 4 read 15.85 dB in the first and 16.51 dB in
   .ac. Likely cause (not proven: the files' state at 03:22 was not kept): the decks include spice/funl_analog.spice and benches/board.spice by path when each deck starts,
   while signoff writes the cells once for the run; those files and funl_core, funl_bias were being edited
   between 03:22 and 03:42 (the work-in-progress commit ca1f264 at 03:40), so one run's decks saw two circuits.
   A scratch transient on one circuit (build/trimh/diag, tt, cells and sources as of 04:00, TC stepped 3, 4, 3
   with ENCAL low) shows no such memory: 16.563 dB at code 3 from the operating point, 16.34 at code 4, and
   code 3 again 16.61 dB 50 ns after the step, back to 16.563 within 1 us as bit 2's off drain recharges
   through its pull-up (X2 from 0 to about 1.7 V, about 300 ns). Fix: the driver copies those two files into
   the run folder once (src/) and every deck of the run includes the copies.
4. **The EN-step runs started last, and CI took 1885 s** (run C4, over the 30-minute aim). Cause: signoff started
   benches in the order of the rows they serve (in C4, power and kick, whose rows follow detector_step's, also
   started at 06:33); the EN-step bench served only the project's own rows, listed
   after the locked ones, so its two 7-minute runs waited for detector_step's 120 mismatch runs and ran with
   six cores idle (06:34 to 06:41 of C4). Fix: the trim bench runs the EN step at tt and ss_hot itself
   (`--en-step-at tt,ss_hot`, on the same .ac), so it starts with the first row.

## Crossings record (mk/crossings.mk, benches/crossings/)


1. **The block benches could not run under signoff as they stand.** Cause: benches/blocks/det_levels.sp,
   sh_track.sp and cmp_speed.sp include `../../build/dev/header_*.spice` (no target makes build/dev; the tree has
   none), the kit's standard cells and build/xschem's cells by relative paths, and pick their corner by editing
   the header line. Fix: benches/crossings/gen.py writes signoff's copies in build/crossings/blocks/ with those
   three kinds of include dropped (signoff supplies models, corner and cells) and fails if any other include is
   left; the sources stay as they are.
2. **`signoff sim --at amp=...` refused the detector benches** ("the deck of bench det_levels never uses {amp},
   which this row or its corners set"). Cause: the decks set `.param amp = 62m` themselves and the tone reads
   `amp` by name inside its B-source expression. Fix: the copies drop the deck's `.param amp` line and the tone
   line reads `{amp}`; gen.py fails unless it finds exactly one of each.
3. **The trim bench could not be pointed at the coil copy by rewriting a deck.** Cause: funl_meas.trim_bench
   reads its templates from, and fills ROOT with, the folder it starts in (`os.getcwd()`). Fix: a shadow root,
   build/crossings/root, holds the scaled copy as spice/funl_analog.spice and links to everything else of the
   project; benches/crossings/trim.sh starts the unchanged trim bench there (PYTHONPATH at the project).
4. **Every run counted as failed in the first driver.** Cause: `signoff sim` exits 1 when a row is missed, and
   the driver took a non-zero exit as a run that gave nothing. Fix: a run fails only when signoff printed no
   figures for it; a missed row is recorded as signoff judged it, and listed at the head of the record.
5. **Stability misses at every crossing that looked like crossing effects.** Cause: they were not: the same
   miss (mu_min about 0.96 at 6 GHz, code 7) stood at the four locked corners in the same tree. Fix: the record
   runs the short benches at the locked corners too (coil_k = 1), so each crossing figure stands beside the
   locked corner it moves from.
6. **The trim bench takes 8 to 11 minutes at a crossing, not 3** (x_ff_hot_lv: 8 min 18 s alone, 11 min beside
   another run on the shared machine; a 3.6 us transient on one thread). Fix: the coils' spread at the locked
   corners runs sp, power and kick without trim; four trim runs, two at once: the make target takes about
   30 minutes.
7. **Runs broke while the tree was being edited** ("Mismatch: 0 formal but 1 actual params" in power, kick and
   the trim bench's .ac). Cause: the scaled copy of spice/funl_analog.spice was written once at the start, while
   the decks included the live benches/board.spice, which gained a subcircuit parameter (kstrap) in between.
   Fix: gen.py makes build/crossings/root a snapshot: copies of spice/, benches/, funl_meas/, the cells' xschem
   netlists and the d_cosim library; every deck's $ROOT/ paths, the cells' schematics, the post scripts and the
   trim bench point into it, so one run is one circuit.
8. **The trim bench gave no figures at any crossing** ("header does not end with `.temp T` and `.param vdd=V`
   (ends '.param vdd=1.62', '.param coil_k=0.82')", after its 13-minute search transient). Cause:
   funl_meas.trim_bench's nominal_header (the stored-code case at 27 C and 1.8 V) requires the corner's header
   to end with those two lines, and signoff writes a corner's own parameters after them. Fix (crossings side):
   benches/crossings/trim.sh hands the bench a copy of the header with such `.param` lines moved in front of
   `.temp` (the same lines in another order); checked against nominal_header on a crossing's header, not yet in
   a whole trim run. Since then nominal_header finds the two lines anywhere in the header (a header with
   `.param coil_k=0.82` after `.param vdd` reads), and trim.sh hands the header on unchanged.
9. **A failed run's reason read as figures in the record.** Cause: signoff prints why a run gave nothing in the
   same "BENCH CORNER: ..." form as its figures. Fix: run.py takes a line as figures only when every item is
   `name=number`; any other such line is copied into the record as the run's reason.
10. **gen.py stopped at the logic bench** ("bench logic: no rule to point 'bash benches/logic/run.sh' at the coil
   copy"), so `make crossings` had not run since the logic bench, the flow and the model bench joined
   signoff/funl.toml. Cause: gen.py points every bench of funl.toml at the snapshot and knew only decks and the
   trim bench. Fix: the benches that the record never runs (logic, flow, model) are copied as they stand, so
   that the locked rows on their figures still read in the configuration, and gen.py fails if run.py ever runs
   one of them (tests/test_crossings.py).
11. **cmp_speed gave no figure at any corner** in the rerun (commit 460e971: "the measure tc1, tc2, nr found
   nothing"). Cause: the bench's input alternates 1 mV either side of the common mode, and funl_cmp has carried a
   designed offset (4.0 to 7.6 mV now) since the dead band of review S7 (commit 5a8fd28), so CMP never changes.
   Not fixed: a fair decision-time test needs the input centred on each corner's own offset, which the bench
   does not know at a crossing; it stands on signoff/pending (cmp_speed_offset), with the trim bench's search,
   which decides on this comparator at 50 MHz, as the stand-in.

## Trim logic: rules, reset and timing (rtl/funl_trim.sv)

This text stood at the head of rtl/funl_trim.sv until it moved here; the file now opens with one sentence.

```
A -30 dBm tone is at RFIN. More power at RFOUT gives a LOWER detector level DETI. The sample SMP holds DETI of
the best code so far. SWAP = 0 puts DETI on the comparator's + input and SMP on its - input; SWAP = 1 the
reverse; CMP = 1 when + > -. With CMP0 read at SWAP = 0 and CMP1 at SWAP = 1:
  CMP0 = 0, CMP1 = 1 : DETI < SMP, decided better
  CMP0 = 1, CMP1 = 0 : DETI > SMP, decided worse
  CMP0 = CMP1        : tie (the comparator offset outweighs the difference)
Code 0 is the first best and is sampled. Each code k = 1..7 is compared against the held best: better makes
k the best and samples it; a tie keeps the best and its sample (R8: the reference never walks down a slope);
worse ends the search. The search ends after a decided worse or after code 7, and stores the middle of the
run of ties: from the best (the last code decided better, or code 0) to the run's last code (the code before
the one decided worse, or code 7), rounded down, toward the best: CODE = (best + last of the run) / 2, and
DONE rises. With no tie after the best (a decided worse at best + 1) that is the best itself. Why the middle
(reviews T1, C4): near the peak adjacent codes can differ by less than the comparator's dead band (its
designed offset and mismatch), so the codes tied with the best lie on both sides of the peak; the best alone
sits at the run's low end. Why down: the bank's loss grows with the code, so the response falls faster above
the peak than below it, and the run's upper end overreaches; a run from code 0 may also start below the bank.
The model's sweep that chose it (tb_logic's tone-tolerance cases): with a dead band of 0.7 of the weakest
step, the tone at -32 or -28 dBm and the peak at every code and half-code, the stored code lies at most 0.43
dB below the best, where the best alone lost up to 1.16 dB.
A search with no decided comparison (S7: every comparison a tie, as with no tone or one far too weak) ends at
code 7's slot end on TC with DONE low: the part keeps its stored code and a tester sees the failed trim. The
state is then frozen as after DONE (ENCAL changes nothing) until RST_N. A decided worse at code 1 is a
decision: that search ends on code 0 with DONE high.

Reset and ENCAL (R11):
  RST_N low clears, asynchronously, DONE and the flag `act` (search active or done) with its copy `sel`.
  While sel = 0, CODE = TC (the stored production code, static pins), so TC reaches the tank with TCLK
  stopped. With ENCAL high (after release of RST_N, or ENCAL rising with DONE low) the search starts from
  code 0 after SETTLE cycles; CODE then comes from the search register k. ENCAL low before DONE aborts to
  idle: SAMPLE, SWAP and STROBE fall on the first edge that sees it (SWAP one later if a strobe is high),
  act clears, and CODE returns to TC on the next edge (sel is act one cycle late), so the rules below hold
  on an abort too. After DONE, or after a search that decided nothing, ENCAL changes nothing: CODE (the
  best, or TC) and DONE hold until RST_N.
  RST_N's release and ENCAL pass two flops each; RST_N's assertion acts at once.

One code takes 16 TCLK cycles (320 ns at 50 MHz). Cycle c of a slot is the value of cnt during it; every
output is a flop, so it changes on the edge that starts the cycle shown:
  c      CODE  SWAP  STROBE  SAMPLE (code 0)  SAMPLE (k >= 1)  action on the edge that starts cycle c
  0      k     0     0       0                0                CODE steps to k (code 0: at cycle 1)
  1      k     0     0       0                0                detector filter settles (tau 10-20 ns)
  2-7    k     0     0       1                0
  8      k     0     1       1                0                first strobe, 8 cycles after CODE changed
  9      k     0     0       1                0
  10     k     1     0       1                0                CMP0 <- CMP; SWAP rises one cycle ahead
  11     k     1     1       1                0                second strobe
  12     k     1     0       1                better           CMP1 = CMP; decide: better: best <- k;
                                                               worse: stop <- 1. SWAP held a cycle more
  13-14  k     0     0       1                better
  15     k     0     0       0                0                SAMPLE low one cycle before CODE changes
In the code-0 slot there are no strobes; SAMPLE tracks 13 cycles (>= 7 tau_track from an empty C_H, R6).
A better code is tracked 3 cycles (60 ns, >= 5 tau_track). CMP0 is read two cycles after its strobe rose,
CMP1 one cycle after (the comparator decides in <= 2 ns and its SR latch holds while STROBE is low).
The search ends at the end of the slot (the edge that would start the next code) after a decided worse or
after code 7: CODE <- the run's middle and DONE rises, with SAMPLE, SWAP and STROBE already low.
Counted in TCLK rising edges after RST_N rises with ENCAL high: act rises on edge SETTLE + 4 (2 + 2
synchroniser edges, SETTLE settling), CODE leaves TC for 0 on edge SETTLE + 5, and DONE rises on edge
SETTLE + 4 + 16 (last + 1), last being the code decided worse, or 7: at most 148 edges, 2.96 us at 50 MHz.
A search that decided nothing returns CODE to TC on edge SETTLE + 4 + 128 (148), with DONE low.
```

## The logic bench (benches/logic: tb_logic.sv, run.sh; the logic fault)

`signoff sim signoff/funl.toml logic` runs benches/logic/run.sh: a Verilator (`--binary --timing`) build of
rtl/funl_trim.sv with benches/logic/tb_logic.sv and the model (model/funl_model.sv, parameters
model/params_tt.txt), and the Icarus reset test tests/rtl/tb_reset.sv, both built from the sources on every run
(into $SIGNOFF_DIR/logic, or build/logic); it prints the totals `cases = N` and `failures = M`, and no figure when
a build or a run fails or a RESULT line is missing. `make test-logic` runs the same script.

The bench's analog side is the model at tt, moved by the bench: ld_h set so that 1 / (w0^2 ld_h) is c_tank_f at a
code or halfway between two; rld_ohm bisected until q_loaded is 8 or 10; S21 at 1.2276 GHz per code; a -30 dBm
tone (-27, -31, -33, -60 in some cases, or none) into a square-law detector DETI = 1.4 V - K P_out, with K giving
35 mV a dB at the best code at -30 dBm (19 mV, the weakest corner's, in three R8 cases); a 15 ns first-order
filter stepped on every TCLK edge; an ideal sample held while SAMPLE is low; a comparator latched on STROBE's rise
with its offset (0 or one step of either sign) through SWAP's crossbar. Each case checks CODE against the model's
best code (within 1 dB; the best itself with no offset), DONE and the edge it rose on against the search rule on
settled levels where no comparison lies within 0.2 mV of the offset, and a cycle monitor's waveform rules (those
of tests/rtl/trim_env.sv's monitor, sampled 1 ns after each rising edge). 37 cases: the model's tank, tones -33 and
-27 dBm, offsets +1 and -1 step, Q 8 and 10, the peak at every code and half-code, four R8 combinations (Q 8,
offset one step, peak at code 3 or 3.5, tone -31 dBm), four S7 cases (no tone with offset 0 and +/-1 step, a
-60 dBm tone), ENCAL falling mid-search and rising again, falling after DONE and rising after it, RST_N pulsed
mid-search, TC loaded with TCLK stopped, and the monitor's total. It runs in about 15 s (most of it the build).

What was run here: the bench against a stand-in of funl_model_pkg (a plain parallel RLC tank with the package's
interface, never committed) in a scratch copy, since model/funl_model.sv had not landed: 47 cases, 0 failures
(37 + tb_reset's 10), through run.sh and through `signoff sim ... logic`. With tests/faults/tie_resample.patch
applied in a scratch copy: 10 failures (the offset, R8 and S7 cases). Not yet run against the model itself.

Failures met, with cause and fix:
44. **A reset check fired on a correct design (the bench's monitor).** Cause: a case's RST_N fell 1 ns after a
    rising edge, the very time the monitor checks, and the monitor saw RST_N low before the reset had reached
    CODE. Fix: a case's reset starts on a falling edge.
45. **Verilator: `$abs` unknown, and a ternary of two string literals padded the shorter with blanks** in the
    case lines. Fix: a real-valued abs function of the bench's own; the strings joined in if/else.
46. **S7's Icarus case with no tone and no offset ended with DONE high** (tests/rtl/tb_s7.sv; the test, not the
    design). Cause: trim_plant's ideal comparator resolved the sample's settling error (under a nanovolt) as a
    decided worse at code 1. A real comparator's offset and noise are far above it. Fix: the no-tone cases there
    take offsets of 1 and 5 mV; the Verilator bench's sample is exact, so its no-offset no-tone case ties.
47. **The bench's build took 343 s once the model had landed** (run C8: 228 s in the project's tests, again in
    signoff's logic bench and again in the tie_resample fault, one after another at the end of the run).
    Cause: Verilator inlines every function at its call site, and setup's loops over the eight codes called
    s21_db, q_loaded and c_tank_f, each a tree of the model's complex arithmetic: 51 MB of C++ from 0.12 MB of
    sources. Fix: setup calls three wrappers (s21_at, q_at, ct_at) marked `/*verilator no_inline_task*/`, which
    take all they use as arguments (Verilator refuses the mark on a function that reads the module's variables):
    1.7 MB of C++, an 18 s build, and the same 47 results line for line (cases and their figures).

## The trim logic's flow (flow/run.sh, flow/config.mk, flow/constraint.sdc)

flow/run.sh runs rtl/funl_trim.sv, whatever it holds, through the kit's stock OpenROAD flow (ORFS, $FLOW_HOME,
platform sky130hd, target finish: no make drc, no make lvs) into build/flow, or $SIGNOFF_DIR/orfs under signoff;
then OpenSTA (flow/sta.tcl) on 6_final.odb with the flow's 6_final.spef and the committed SDC, one corner a
session, clocks propagated; funl_meas.flow_figures prints the worst over both corners.
- Synthesis: the stock script with SYNTH_HDL_FRONTEND = slang (Yosys's built-in read_slang) read the
  SystemVerilog as it is; nothing was converted.
- Corners: CORNERS = slow fast, ss 1.60 V 100 C and ff 1.95 V -40 C (nearest to ss_hot and ff_cold),
  HOLD_SLACK_MARGIN 0.1 ns. Floorplan: CORE_UTILIZATION 35, square, a die of 3,882 um2 (about 62 um a side),
  168 cells besides fill, 43% of the core.
- SDC: TCLK 20 ns, uncertainty 0.25 ns setup and 0.1 ns hold, 0.2 ns edges at the tester pins; 5% derate early
  and late; tester inputs and outputs at 30% of the period (-min 0); CMP at 6 ns (STROBE's clock-to-output, the
  StrongARM's 2 ns and the latch); RST_N and ENCAL, which enter two-flop synchronisers, bounded by a
  set_max_delay of half a period without clock latency and with no hold check; loads of a buf_2 and wire
  (0.02 pF) toward the analog, 0.05 pF on CODE and DONE, which also reach macro pins.
- Run on this machine (two cores): the flow 65 to 69 s, the whole script 70 s; route_violations = 0,
  setup_slack_ns = 3.3433 (ENCAL's bounded path to its synchroniser, slow corner), hold_slack_ns = 0.1129 (fast
  corner). Not run: the flow's KLayout DRC and LVS, and any other corner than these two.

1. **With HOME empty, the flow wrote outside its folder.** Cause: Yosys keeps a command history in
   $HOME/.local/state and KLayout its settings in $HOME/.klayout, so with HOME empty both went under /. Fix:
   flow/run.sh sets HOME to a folder of the run's own (build/flow/home); the folders made under / were removed.
2. **The first OpenSTA script stopped on an unknown command.** Cause: sta::unconstrained_endpoints is not a
   command of this OpenROAD. Fix: flow/sta.tcl counts check_setup's findings (unconstrained endpoints, ports with
   no delay, loops) through sta::check_timing_cmd, and a finding fails the figures; a test run with the output
   delays removed failed with 14 findings, as it should.
3. **A comment claimed the asynchronous inputs' bound counts from the pin.** Cause: OpenSTA starts a
   set_max_delay path at the port's input delay, so the tester's 6 ns count in the 10 ns. Fix: the comment says
   so (4 ns inside the block).

## The comparator's enable, the held sample's drift, S7 on transistors, and compression

- **funl_cmp's preamp now has an enable** (the plan's budget cmp_preamp_enable). MEN, an nfet_01v8 1/0.15 in
  series with the 60 kohm tail RT, takes ENCAL (a new port, after STROBE). With ENCAL low the preamp's outputs sit
  at VDD through RAN/RAP, and the StrongARM draws nothing while STROBE is held low. `make cmp-enable`
  (benches/blocks/cmp_enable.sp, inputs at 1.2 V, STROBE low) gave the static supply current with ENCAL high and
  low: 7.85 / 0.0062 uA at tt, 8.04 / 0.0124 at ss_hot, 7.50 / 0.0051 at ss_cold, 7.52 / 0.0046 at ff_cold (the
  same to 0.003 uA after RAP's change below). The
  switch's on-resistance (a few kohm against RT's 60) leaves the preamp's bias as it was: a two-sample detcomp
  run at ss_hot (`signoff sim ... detcomp --corner ss_hot --samples 2`) gave det_step 19.1 to 19.8 mV/dB and
  offsets -3.4 and +0.13 mV, inside the 30-sample spread of run C4.
- **The held sample's drift per swap** (smp_crossbar_drift) stays a listed budget, with its figure at every
  locked corner and crossing from the crossings record (commit 9e48069, sh_track): over 15 swaps SMP moves 45%
  (ss_hot) to 61% (ff_cold) of DETI - SMP toward DETI, 3.9 to 6.1% a swap. Cause: the preamp's input gates (about
  40 fF each) hold one input's voltage and the crossbar hands them to the other; C_H is 1.15 pF. The remedies
  weighed: a larger C_H slows the 60 ns re-sample of a better code below 5 tau through the DETI follower's few
  kohm (review R6); a smaller input pair raises the offset that the detector_step row holds to one step; a
  buffer between SMP and the crossbar puts its own offset ahead of the swap, where a tie can no longer hide it.
  None of them was built. The search row holds at every corner and crossing (R8's rule: a tie keeps the sample,
  and a decided comparison is right in sign while the drift stays under one step between decisions).
- **Review S7 on transistors.** The trim bench at tt (`--no-tone-at tt`) runs the search of the trim transient
  with no tone and TC = 5 (neither code 0, where the old logic ended, nor any corner's search result); the rows
  s7_no_tone_code and s7_no_tone_done require CODE = TC at ENCAL's fall and at the end and DONE never high.
- **Compression and device voltages (reviews R10 and S8).** `make record-r10` (benches/records/p1db_tran.sp and
  funl_meas/r10_record.py) drives the whole macro, drawn core extracted, with a tone from -40 to -10 dBm at
  ss_cold (code 1) and ff_cold (code 6) and writes doc/records/r10_p1db.md, the model bench's P1dB beside the
  transistors'. At -22 dBm the drain swings about 0.6 V peak above VDD (ss_cold 2.32 V, ff_cold 2.67 V peak at
  D), so M2's drain-source peaks at 1.79 / 2.19 V and the off bank switches' drains at 2.22 / 2.55 V: above the
  1.8 V devices' 1.98 V operating maximum at ff_cold even for small inputs (the off switches' drains sit at VDD,
  2.05 V peak at -40 dBm). The datasheet states this with the absolute maximum input level.
  The record also gives D's swing (its largest excursion from its mean) and M1's largest and least drain
  current, the cause of the compression: single levels at ff_cold, code 6, gave a swing of 0.639 V and M1 at
  10.56 / 1.21 mA at -22 dBm (gain 19.09 dB), and 1.473 V and 18.40 / 0.00 mA at -10 dBm (14.33 dB), the
  current clipped at zero for part of each period.
- **S7 on transistors failed first: the search with no tone ended on code 0 with DONE high** (trim bench at tt,
  `--no-tone-at tt`, before funl_cmp's RAP change: notone_code 0, notone_done 1). Cause: with nominal devices
  the comparator has no offset, so no difference is a tie: the held sample sits 0.4 mV under DETI (the hold
  pedestal, sh_track's hold_step), and code 1 was decided worse in both crossbar orders; the logic's S7 rule
  (no decided comparison: CODE = TC, DONE low) never came into play. Fix: a designed offset, RAP 108 kohm against
  RAN's 90 (nominal devices, at each corner's DETI level: tt 7.2, ss_hot 7.6, ss_cold 4.8, ff_cold 6.0 mV;
  `make cmp-offset`, benches/blocks/cmp_offset.sp: funl_cmp alone, 6.8 kohm each side, 0.4 mV a strobe), which the two crossbar orders turn
  into a dead band of that half-width. With it the same trim bench run gave notone_code 5 (= TC) and
  notone_done 0, and the search with the tone still chose code 3 with 0 dB loss (DONE at 2.31 us: code 4, one
  step past the peak, is now a tie, and code 5 is decided worse). A four-sample detcomp run at ss_hot gave
  offsets 3.5 to 7.4 mV, 0.18 to 0.39 step. What it leaves: s7_dead_band on the pending list.
- **Run C7 failed on detcomp: 3 of 120 runs gave no value** (seed 25 at tt, ss_hot and ff_cold: "CMP never
  rose (offset above +12 mV)"). Cause: the comparator's designed offset (S7's dead band, 4.8 to 7.6 mV) plus
  seed 25's random offset passed the end of detcomp's ±12 mV input ramp. Fix: the ramp spans ±24 mV at the same
  length (0.4 mV a strobe period, 0.02 of a step at ss_hot).

## CI time and detcomp in place

Run C8 took 2207 s, over the specification's 30 minutes. Where the time went, from the file times of C8's run
folders: the build 50 s; the project's tests 228 s, nearly all of it the logic bench's Verilator build (note 47);
signoff's funl run 1884 s, of which the 120 detcomp runs (85 s each at tt, 8 at a time with the trim runs) took
about 1420 s, and the logic bench and then the tie_resample fault, each another 220 s build, ran one after the
other at its end; the three other configurations 45 s.

- **The logic bench's build** (note 47): 343 s to 18 s.
- **detcomp's part 2 simulated the whole macro for 2.6 us** (47 s of a run's 85 s at tt, ngspice with signoff's
  .spiceinit, by hand in a scratch folder; 13 s for the fixture alone). Cause: the fixture, a second funl_sh and
  funl_cmp, sat on the macro's supply node, so the macro stayed in the matrix, and its strobes ran in part 1 too
  and set that part's time steps; part 2's 100 ps largest step gave 26 000 steps. First fix (commit a817a2d, run
  C10): the fixture on its own ideal supply, its SAMPLE and STROBE low in part 1, part 2's largest step 400 ps.
  Part 1 took 29 s instead of 38 and part 2 14 s instead of 47; the figures of seed 1 at tt moved by 0.001 mV
  (step) and 0.02 mV (offset). Part 2's offset read 4.11, 4.27, 4.28 and 4.28 mV with largest steps of 50, 100,
  200 and 400 ps: the held sample carries about 0.2 mV of the integration's error whatever the step, under the
  ramp's 0.4 mV a strobe. C10 (commit a817a2d, a clean clone, empty HOME): exit 0 in 1113 s, SIGNOFF PASS on all
  four configurations. `.if (ton == 1)` around the macro, to leave it out of part 2, was tried first: any `.if`
  in a deck makes ngspice 45 read the kit's parameters in order, and the kit's model files use parameters that
  its rescap files define later (`Undefined parameter [rrdl]`, the same with a two-line deck of one nfet).
- **detcomp in place** (commit 436e8b3). The fixture's comparator had its own mismatch draw, so the seed with
  the largest offset said nothing of the comparator that the trim bench meets on that seed (pending,
  record_r8_worst_seed). Part 2 now runs the macro's own funl_sh and funl_cmp: with the tone off, the detector's
  filter node F (xdut.xdet.f) is driven through 1 kohm at its mean at -30 dBm from part 1, so DETI comes out of
  its own follower at the search's level (within a few mV), and F steps and ramps by +/-26 mV. `reset` re-reads
  the deck with the same seed and gives every device the same draw (checked: two nfets' current at seed 7 read
  5.434397497 uA at op before and after two resets, and 14.32 uA at seed 1). A run takes about 41 s at tt (8 at
  a time). Two samples at each corner: offsets 6.3 to 7.4 mV (tt), 5.3 to 7.2 (ss_hot), 3.2 to 4.6 (ss_cold), 5.9
  to 7.0 (ff_cold).
- **Review R8's record** (`make record-r8 R8_JOBS=8`, doc/records/r8.md, commit 436e8b3, 25 minutes): 30
  detcomp samples at each corner, the largest |offset_steps| seed 6 at ss_hot (10.91 mV over an 18.55 mV step,
  0.588 step); the trim bench on that sample's header and cells chose code 1 with 0 dB loss, DONE at 1.35 us.
  The record's trim deck and detcomp's deck give the macro the same draw: with their control blocks replaced by
  an `op` (scratch copies, signoff's .spiceinit, seed 6 at ss_hot), VG, VCAS and VBD read the same to all ten
  digits, and funl_cmp's preamp outputs AN and AP (1.61437 V and 0.647317 V, apart by the draw's offset and the
  inputs' levels at that point) agree within 30 nV.
- **Run C11** (`bash .ci/run` on a clean clone of commit 6749d46, empty HOME, 8 cores): exit 0 in 1117 s (18.6
  min), SIGNOFF PASS on all four configurations (funl: 25 of 25 spec items, 3 of 3 faults). Every row but
  detector_step gave C8's figure; detector_step's and the 120 offsets are those of the R8 record's detcomp runs,
  to the last digit: mean +/- 3 sigma 0.06 to 0.36 (tt), 0.05 to 0.67 (ss_hot), -0.02 to 0.16 (ss_cold), 0.03
  to 0.20 (ff_cold) steps. `make plots` from C11's folders wrote PNGs identical to C8's.
- **Review pass after C11.** cmp_offset.sp's measure took CMP's last crossing in either direction while its
  comment said the last rise; CMP comes out of an SR latch, so they agree, and the measure now says `rise=last`
  (`make cmp-offset` printed 7.22, 7.63, 4.83 and 6.02 mV again). run_block moves the block decks' /opt/pdk paths
  to $(PDK_ROOT). worst_sample has a test in both orders. Not changed: the crossings decks sh_track.sp and
  cmp_speed.sp still include the kit's cells from /opt/pdk (benches/crossings/gen.py does not move the path).

## The model (model/funl_model.sv) and its bench (funl_meas/model_bench.py)

A real-number SystemVerilog package, funl_model_pkg, after Leroux, Janssens and Steyaert, "A 0.8-dB NF
ESD-protected 9-mW CMOS LNA operating at 1.23 GHz" (IEEE JSSC 2002, section III). Complex small-signal arithmetic
at f0 (or any f for s21_db), one function an equation:
- (1), (2): the source branch (RS 50, the 33 nH and 1 nH coils at Q 30, the DC block) in parallel with Cp and
  RB, as Req + j w Leq at the gate plane (req_ohm, leq_h); RG in series; the gate's remaining capacitance Cgd
  (its Miller share and Cgb) as a shunt at G.
- (8): the gate's series branch 1/(jw Cgs) + Zls + gm Zls/(jw Cgs) + 1/(kappa gm), real part
  Rin = wT Ls + 1/(kappa gm); Vgs = Veq / (jw Cgs Z_loop); the drain current gm Vgs (a Norton source at D).
- The tank: Y_D = 1/(Rld + jw Ld) + the C1/C2 divider into 50 ohm + the fixed admittance at D + the bank's
  measured step at the code; c_tank_f, q_loaded = Rp / (w0 Ld), rd_ohm = 1/|Y_D|.
- S21 = 2 V_OUT / V_S, V_OUT = (jw C1 V_D + jw C2 V_VSS) / (jw (C1 + C2) + g2 + 1/RL), V_VSS = bounce(code) V_D.
- Noise factor ((10) with each loss its own term): RS (290 K) against the coils' loss, RB and Gp, RG, Ls's loss,
  the drain's noise less Ls's feedback (i_n (1 - gm Zls / D)), and the tank's own losses; resistors at the corner.
- (11): the drain current against the gate, i - I0 = a1 v + ... + a5 v^5; the fundamental's gain
  a1 + 3/4 a3 A^2 + 5/8 a5 A^4; P1dB by bisection inside the fit window (its edge if the curve has not fallen
  1 dB there: a lower bound); IIP3 at A = sqrt(4/3 |a1/a3|); powers through |Vgs/Vs| at f0 and P = Vs^2/(8 RS).

Where each parameter comes from (one bench run a corner, `python3 -m funl_meas.model_bench`, about 10 s):
| parameter | from |
|---|---|
| gm, Cgs, Cgd (Cgg - Cgs), kappa (1/(gm Re(1/Y_G))), drain noise | benches/model/core.sp 1. and 5.: funl_core with S grounded at funl_bias's VG and VCAS, D and OUT held |
| C1, C2 (with OUT's load), g2 | core.sp 1.: D or OUT driven, funl_det on OUT |
| Cp, Gp; Ls, Rls | core.sp 2.: the input in place (PAD - RG - G, S - Ls - VSSI, both grounds through their bonds, funl_esd); Zls by (8) inverted from the gate's impedance |
| Ld, Rld (with strap, funl_decap, VDD bond; the met5 tc applied at the corner's temperature) | core.sp 3. |
| fixed C and G at D, bank per code, VSS bounce per code | core.sp 4.: D driven at each code with the input terminated as in the macro |
| a1..a5, fit window | benches/model/transfer.sp: DC sweep of G, D fed through rd_ohm (the model's first pass) from VDD + rd I_D0; fitted over twice the -22 dBm swing |
| RS, Lg, its loss, Cdc, RG, RB | benches/board.spice, spice/funl_analog.spice (values as written; RB nominal 10 kohm) |

Figures, `signoff sim signoff/funl.toml model --corner C` on this branch (extracted core; the transistors' S21
is benches/trim/ac.sp in the same bench):
| corner | ip1db_dbm | iip3_dbm | s21_err_db | nf_db (model) | best code | S21 model / transistors (dB) | gain loss at -22 dBm (dB) |
|---|---|---|---|---|---|---|---|
| tt | -18.94 | -9.54 | 0.056 | 2.22 | 3 | 16.49 / 16.48 | 0.49 |
| ss_hot | -18.66 | -9.28 | 0.118 | 2.64 | 1 | 14.52 / 14.63 | 0.46 |
| ss_cold | -19.07 | -9.38 | 0.073 | 1.83 | 1 | 18.45 / 18.50 | 0.49 |
| ff_cold | -19.58 | -10.19 | 0.129 | 1.81 | 6 | 18.57 / 18.44 | 0.57 |
The model's NF was not compared with the nf bench here. The compression at -22 dBm is above the earlier scratch
transient's 0.33 to 0.38 dB (gain_ceiling in signoff/pending): the quasi-static transfer with a resistive drain load
is pessimistic; the R10 transient record is to check it.
model/params_tt.txt is `make model-params`. The fault tests/faults/bank_bit_order.patch (the bank's bit pins
reversed in funl_analog) gave s21_err_db 2.61 at tt (model_s21 fails; p1db and iip3 still met).

Design failures of the model, each with its cause and fix:
- First cut, S-grounded block parameters and a lone 0.59 nH Ls: S21 2.0 to 2.6 dB above the transistors at tt.
  The gate saw 42 ohm real at RFIN in the macro, 30 in the model: VSSI bounces (0.6 V against 4.9 V of Vgs in an
  .ac of the macro), through funl_esd's ground snubber and the bulk, and Ld's return is funl_decap behind the
  strap (0.1 + j0.4 ohm), not ground. Fix: the input and the coil measured in place (core.sp 2. and 3.).
- D's admittance measured with G held put the tank's centre half a code low (-0.8 dB at code 0, +0.9 at code 7):
  D's swing reaches the gate through the cascode and M1's Cgd and returns through gm. Fix: the input terminated
  as in the macro while D is driven (core.sp 4.), which makes V_D = i_d(D held) / Y_D exact.
- The three bits' steps summed and the divider taken to ground: 1.02 dB at ss_hot code 7. The bank and C2 return
  through VSS's bonds (V_VSS = 0.039 V_D at code 7), and with C2 = 24 pF that moves OUT by 0.9 dB from code 0 to
  7; the bits do not add (0.2 dB at code 7). Fix: the bank's step per code and VSS's bounce per code, measured
  in place. With it s21_err_db is 0.06 to 0.13 dB at the four corners.
- Tool facts met: Verilator 5.046's $sscanf returns -1 when a line ends before every conversion, although it
  assigned them (read_params counts the words it got); a // comment that starts with the word Verilator is read
  as a pragma and fails the build.


## The datasheet's curves (doc/plots/curves.py)

`make plots RUN=build/signoff/funl` (mk/plots.mk; SP_RUN, TRIM_RUN and VALUES_RUN name separate `signoff sim`
folders) draws doc/plots/s21_codes_tt.png, s11_band.png, trim_corners.png and search_tt.png from a run's files. It
needs matplotlib (pip install matplotlib, Agg backend), which CI does not install: the plots are not part of
`make test`, but their readers' tests (tests/test_curves.py, no matplotlib) are. Every input is read and checked
before anything is drawn; the PNGs replace the old ones only when all four are drawn.
- benches/sp.sp adds a third sweep per code, 0.9 to 1.6 GHz in 5 MHz steps (sp_mid_K.dat, same format), read by
  the plots alone. `signoff sim signoff/funl.toml sp --corner tt` printed the same line before and after it
  (s11_max_db=-18.337, mu_min=1.0037, s21_code3_db=16.479, ...).
- benches/trim/tran.sp saves DETI, SMP (inside the macro) and the logic's pins too; a search run's SEARCH_MEAS
  interpolates them (ngspice's interpolate(), linear) onto a 1 ns grid from 40 ns before RST_N's release to
  ENCAL's fall, in a plot of its own, and writes NAME_wave.dat with one time column (3401 rows, 0.68 MB at tt),
  then makes the transient's plot current again for the figures' measures.
- The PNGs are quantised to 256 colours (Pillow, which matplotlib brings): matplotlib's full-colour PNGs of eight
  antialiased curves were 98 KB against the datasheet's 80 KB. 64 colours made codes 4 and 5 look alike.
- Tool fact met: plain `make` builds the first target of the first fragment in mk/ (blocks.mk's), not `all`;
  `make all` builds everything.
- The trim bench's figures did not move: the search run's deck with and without the new lines (same header,
  cells and signoff's .spiceinit, run by hand with ngspice in a scratch folder) printed the same figures and wrote
  a byte-identical RFOUT file. `signoff sim signoff/funl.toml trim --corner tt` printed code=3, done_us=1.9903,
  s21_db=16.479, s21_loss_db=0, rfout_resid_dbc=-66.456.
- Committed: s21_codes_tt.png, s11_band.png and search_tt.png, from `signoff sim` runs on this branch (sp at the
  four corners, trim at tt). trim_corners.png is not committed: no trial run here gave nf and the trim bench at
  all four corners; it is to be drawn from the CI run's values.csv with the others.


## The bank's off switches biased below VDD (device voltages)

Review T2: an off switch's drain X follows D's swing through its unit capacitor, and D sits at VDD; with X held
at VDD through 100 kohm, the off switches peaked at 2.05 V at -40 dBm, 2.21 V at -30 dBm and 2.55 V at -22 dBm at
ff_cold (1.98 V), over the 1.8 V devices' 1.98 V (doc/records/r10_p1db.md as of commit 5a8fd28). Each bit's X now
sits at VDD/2 on a divider: RH from VDD and RL to VSS, each 90 kohm at tt (res_high_po, 0.35 x 89.7 um). The
circuit is that of commit 2625545; the later commits of this section change no device. Figures below are on the
drawn bank, extracted, in the whole macro unless a line says otherwise.
- **Why VDD/2.** X carries 0.81 of D's swing (bank_off at ff_cold, -30 dBm, code 6: D 0.285 V peak, X0
  0.230 V). From VDD/2 it has 0.99 V to the 1.98 V limit and about 1.5 V to the drain junction's forward knee
  at 1.98 V, the most swing before either limit (the record below: the reverse peak meets 1.98 V near -16 dBm,
  and the drain's lowest, -0.40 V at -10 dBm, stays short of forward conduction).
  A higher point buys little tuning: on the first draft's extracted bank, 0.6 VDD gave 17.17% at ff_cold
  against 17.10% at VDD/2 (scratch runs, not signoff's settings).
- **The row, bank_off_vds** (benches/bank_off.sp, signoff/funl.toml: <= 1.98 V at ff_cold). The deck runs the
  -30 dBm tone at each of codes 0 to 6, so every switch is seen in every code that turns it off; it takes 48 s
  a corner at one thread. `signoff sim signoff/funl.toml bank_off --corner C` (commit 25f28cd):

  | corner | off_vds_max (V) | at code | per switch x0 / x1 / x2 (V) | off_vdg_max (V) | off_vd_min (V) | d_pk_max (V) |
  |---|---|---|---|---|---|---|
  | tt | 1.089 | 3 | 1.085 / 1.087 / 1.089 | 1.070 | 0.711 | 0.227 |
  | ss_hot | 0.963 | 1 | 0.953 / 0.962 / 0.963 | 0.934 | 0.655 | 0.183 |
  | ss_cold | 1.052 | 1 | 1.035 / 1.051 / 1.052 | 1.015 | 0.568 | 0.288 |
  | ff_cold | 1.220 | 6 | 1.220 / 1.198 / 1.138 | 1.210 | 0.759 | 0.285 |

  The worst code is each corner's best, where D swings most. A switch's source and body are both VSS, so its
  drain-to-source and drain-to-body peaks are one figure; off_vd_min is the drain-to-body low.
- **At -22 dBm** (`make record-r10`, commit 8df2478, doc/records/r10_p1db.md): ss_cold, code 1: 1.402 / 1.406 V
  peak on X1 / X2, lowest 0.226 / 0.223 V; ff_cold, code 6: 1.554 V on X0, lowest 0.431 V. The reverse peak meets
  1.98 V near -16 dBm at ff_cold (1.959 V at -16, 2.076 V at -14); the drain dips below VSS from -18 dBm at
  ss_cold (-0.05 V) and reaches -0.40 V at -10 dBm, short of forward conduction. P1dB on transistors -17.70 and
  -17.94 dBm (was -17.72 and -17.94), the model's -19.07 and -19.58 dBm (unchanged). M2's drain-source is as
  before: 1.79 / 2.19 V at -22 dBm, 1.98 V at -26 dBm at ff_cold (funl_core's, still on the pending list).
- **Tuning** (`signoff run -j 2 signoff/funl_bank.toml`, commit 0d31834: DRC and LVS clean, 5683 um2, was 6436):

  | corner | tune_pct (was) | bank C at codes 0 ... 7, pF at 1.2276 GHz | f0 code 0 / code 7 (GHz) |
  |---|---|---|---|
  | tt | 17.56 (17.83) | 0.580 0.978 1.385 1.781 2.195 2.592 2.997 3.393 | 1.353 / 1.151 |
  | ss_hot | 17.87 (18.16) | 0.624 1.074 1.533 1.981 2.448 2.898 3.355 3.803 | 1.278 / 1.084 |
  | ss_cold | 17.77 (18.04) | 0.620 1.070 1.531 1.980 2.449 2.899 3.358 3.807 | 1.283 / 1.089 |
  | ff_cold | 17.27 (17.52) | 0.537 0.886 1.243 1.590 1.955 2.303 2.659 3.006 | 1.436 / 1.224 |

  At half the reverse bias the off junctions add 4 to 6 fF a unit at D: code 0 rises 28 fF (ff_cold) to 40 fF
  (ss_hot); code 7, every switch on, is unchanged. The old figures: the same bench on commit 83917ae's extracted
  bank (tt and ff_cold by signoff sim; ss_hot and ss_cold by ngspice on signoff's deck, scratch).
- **The tank and the best codes** (`signoff sim signoff/funl.toml sp --corner C`, circuit of 2625545): S21 at
  codes 0 to 7, tt 13.05 14.38 15.66 **16.49** 16.42 15.43 13.86 12.21 dB; ss_hot 14.18 **14.61** 14.06 12.76
  11.05 9.40 7.80 6.35; ss_cold 17.36 **18.51** 18.00 16.12 13.79 11.71 9.83 8.19; ff_cold 11.24 12.27 13.46 14.74
  16.20 17.53 **18.44** 18.42. The best codes stay 3, 1, 1 and 6 and the best S21 moved 0.02 dB or less (run C11:
  16.48, 14.63, 18.50, 18.44); the added capacitance at the off codes moves the centre a small part of a code
  (at tt, code 3 now leads code 4 by 0.08 dB, by 0.03 dB in C11), so Ld was left alone. Worst S11 -18.33, -16.52, -15.47, -16.75 dB; least mu as before (1.0037, 1.0046,
  1.0034, 1.0029). ff_cold's code 7 stays 0.02 dB under code 6, as in C11.
- **Loss, noise and current.** The divider puts about 1.5 x 45 kohm behind each off bit at D: the bank's Q at
  code 0 went from 29.1 to 27.2 at tt (bank_tune's q_off), against the tank's loaded Q of about 9. NF at the best
  code (`signoff sim ... nf`): 1.716 dB at tt, 2.041 at ss_hot, 1.444 at ff_cold (run C11: 1.72, 2.04, 1.44). Each
  divider draws VDD/180 kohm off (10 uA at 1.8 V) and VDD/90 kohm through RH when its bit is on (20 uA, as the old
  pull-up did); the power bench (code 4) read 11.858 mW at tt against 11.82 in C11.
- **Settling when a bit turns off.** The divider's 45 kohm charges X2 (about 2.3 pF with its four units) with tau
  105 ns, against about 230 ns through the old 100 kohm (an estimate; the trim bench's note 3 saw about 300 ns
  to 1.7 V). A
  scratch transient of the macro at tt with the -30 dBm tone, code 4 stepped to 3 at 50 ns (signoff's p1db_tran
  deck and its .spiceinit, the B pins stepped in 0.2 ns), read the tone's gain over 40-period windows: 16.534 dB
  10 ns after the step, 16.521 dB 250 ns after, 16.519 dB in a run held at code 3 throughout. A code lasts 320 ns.

Failures met, each with its cause and fix:

1. **The first divider took the tuning margin to 0.10%.** The first draft repeated the old resistor (100 kohm,
   0.69 x 190 um) as RL in a second row under the VDD bus: `signoff run signoff/funl_bank.toml` on that draft (not
   committed) passed DRC and LVS with tune_pct 17.10% at ff_cold (8720 um2). Cause: besides the junction, the
   second resistor's own poly-to-substrate capacitance sits at X (the kit's model lumps half of each resistor's at
   each end). Fix: both resistors at 0.35 um for the same resistance (89.7 um, a quarter of the area), side by side
   in the old resistor row: code 0 at ff_cold fell from 0.556 to 0.537 pF and the tuning rose to 17.27%.
2. **Scratch decks read 0.08 dB off signoff's runs.** A copy of p1db_tran's run.sp run by hand gave 16.596 dB at
   tt, code 3, where signoff's run of the same deck gave 16.519 dB; on the bank, q_sw at ff_cold read 74.98
   against 77.00. Cause: signoff's runs read its spice/.spiceinit (ngbehavior=hsa, among others), which the
   scratch folder lacked. Fix: scratch runs copy that .spiceinit (the settling figures above come from such runs;
   the scratch choices of note 1 and of the bias point did not, and only their capacitances were compared, which
   agreed with signoff's runs to the digits printed).
3. **The first bank_off transients each stopped at their stop time with "Timestep too small"** (ff_cold, stop at
   100.73 ns, 20 ps steps; the figures printed all the same). Cause not established: the step collapsed at the
   stop time itself. Fix: each transient runs to 101 ns, 1 ns past the window, and the deck checks that it
   reached the window's end, printing no figure otherwise (tests/test_bank_off.py runs the deck's measurement on a
   stand-in with known peaks, in both orders of the worst, and with a drain node missing).

## The records of the search over tone, offset and supply (make tone-tolerance, make supply-ripple)

The design review's section "Review of the landed macro" found two ways for the search to store a code short of
the best that no row sees: a tone weaker than -30 dBm shrinks the detector's step against the comparator's dead
band and offset (T1, with the offsets in "Review of the plan's extension", C4), and a supply ripple during the
search is read as a gain change (T7). Each trim run is a few minutes of transistor transient, and a record needs
sixteen, so the two are make targets outside CI (mk/searchrecords.mk, funl_meas/search_records.py) that write
doc/records/tone_tolerance.md and doc/records/supply_ripple.md with the command, commit, date and every case, a
miss or a case that failed to run too (the latter also makes the target fail). JOBS (default 8) cases run at
once, each in its own folder, one ngspice thread each.

- **What a case measures.** The trim bench as signoff runs it, with options (below): the search at the corner,
  off tt the search at 27 C and 1.8 V with the corner's process whose code is applied at the corner, and .ac at
  all eight codes. The stored loss is the bench's s21_loss_db, S21 at the best code less S21 at the stored code,
  the worse of the two searches; the aim is 0.5 dB, half the locked row's 1 dB. The record reads the eight S21s
  from the run's ac.log as well, and fails a case whose printed losses do not follow from them.
- **tone-tolerance: -32 and -28 dBm.** 2 dB either side of the trim procedure's -30 dBm; the step falls in
  proportion to the tone's power, so -32 dBm is where T1's failure (0.94 dB at ff_cold) lives, and -28 dBm
  checks that a stronger tone does not push the detector out of its square law. At the four locked corners with
  nominal devices, and at ss_hot (the smallest step against the offset, C4) and ff_cold (where T1 stored a code
  short) with the detcomp seeds of the largest and least offset_steps: drawn from detcomp's samples at that
  corner as record R8 draws its seed (`signoff sim signoff/funl.toml detcomp --corner C --samples 30`, signoff's
  fixed seeds), the trim run then taking that sample's own header and cells. Record R8 found every sample at
  ss_hot and ff_cold of one sign (0.17 to 0.59 and 0.06 to 0.18 steps), so "each sign" is then the largest and
  the nearest to the other sign; the record prints both. 16 trim runs and 60 detcomp runs.
- **supply-ripple: 20 mV peak at 0.3 and 1 MHz, four phases.** T7 saw the failure near 1 MHz, where the ripple's
  period is near the search's length; at 0.3 MHz the period (3.3 us) is longer than the search, so the search
  sees a slope whose sign the phase (0, 90, 180 and 270 degrees at RST_N's release) picks. At ss_hot and ff_cold
  with nominal devices and the -30 dBm tone, and the ripple is on during both searches (the corner's own, and
  the one at 27 C and 1.8 V whose code is stored); the stored-code run has none. 16 trim runs; the record gives
  the worst phase at each corner and frequency.
- **The trim bench's options** (funl_meas/trim_bench.py), from SIGNOFF_TONE_DBM and SIGNOFF_RIPPLE_MV, _HZ,
  _DEG, which signoff sets from `--at` (the bench trim_options of benches/records/records.toml runs the trim bench
  alone with them; the seeded cases set them themselves). The tone's level applies to every transient of the
  bench, and the tone gains are referred to it. The ripple is the board's vkick (in series with vsup, on the board
  side of VDD's bondwire) made a sine by an `alter` line before the transient, since a source in series with the
  supply could not be added without editing benches/board.spice, which every bench shares. With no option the
  line is dropped and the tone stays 20m: the decks' non-comment lines are those of the bench before the options
  (compared for the search, stored-code, no-tone and EN-step runs), so signoff's trim bench prints what it
  printed. A short transient of the filled ripple deck (tt, 20 mV, 1 MHz, 90 degrees) read v(vdd_b) 1.820 V at
  RST_N's release, 1.800 V a quarter period later and 1.780 V half a period later.
- **Time** (commit df350f3, this machine, two runs at once): one case at tt, -32 dBm, nominal devices, 3.5
  minutes (`signoff sim benches/records/records.toml trim_options --corner tt --at tone_dbm=-32`: code 3, the
  best, loss 0, done 2.31 us); with 20 mV of ripple at 1 MHz, 90 degrees, 3.6 minutes (code 3, loss 0, done
  1.99 us). Off tt a case runs two searches: ff_cold, -32 dBm, nominal devices, 6.5 minutes alone (through the
  record's own case runner at commit bf58a07: codes 6 and 6, the best, loss 0, done 2.95 us). A seeded case at tt
  (detcomp's seed 2 of two samples, 0.26 steps; -32 dBm) took 2.6 minutes alone (code 3, the best, loss 0), and
  two detcomp samples at tt 70 s. So a record takes about 10 minutes of detcomp (tone only) and two waves of
  eight cases on 8 cores, some 30 minutes in all. These were development runs; neither record has been run
  whole.

## The input match lowered toward the technique (R'S, the gain window and the cold corners' compression)

The aims (reviews T3, C1, C3; the project's own rows rs_prime, input_resonance, s11_band, s21_trim_floor,
s21_ceiling_search, s21_ceiling_stored and p1db_cold in signoff/funl.toml): R'S, the real part at the antenna
port at the best code, 32 to 40 ohm at every locked corner and about 34 at tt, the input resonance within +-2%
of f0, S11 at most -10 dB over the band, S21 after trim from 15 to 19.5 dB, the model's input P1dB at least
-20 dBm at ss_cold and ff_cold; NF at tt no worse than 1.72 dB and the power at tt at most 11.82 mW; the rows
s11_rfin_low and s11_rfin_high (S11 at most -8 dB with RFIN's capacitance 40 fF off its value) kept. Every figure
below is `signoff sim signoff/funl.toml BENCH --corner C` on the extracted core, R'S and the resonance from
funl_meas.sp_post (or the same reading of the sp bench's files before sp_post printed them). "Scratch" runs are
the same benches on a copy of the configuration whose funl_core and funl_bias netlists were edited (build/, not
committed).

Where it started (commit e9c128b): R'S at tt 48.9, 48.7, 48.9, 50.2, 52.8, 55.0, 56.2, 56.3 ohm at codes 0 to 7,
44 to 59 ohm over the corners; S21 after trim 16.48 (tt), 14.63 (ss_hot), 18.50 (ss_cold), 18.44 dB (ff_cold);
model P1dB -19.07 (ss_cold) and -19.58 dBm (ff_cold); NF 1.72 dB and power 11.858 mW at tt.

What sets R'S (sp, tt, code 3, one change at a time from the start): the on-chip Ls from 0.26 to 0.12 nH took
R'S from 50.3 to 46.1 ohm and gave +0.42 dB of S21; the bias current 9.6% lower (BT code 4) took 0.4 ohm; RB as
an ideal 1 Gohm took 7.7 ohm and gave +0.5 dB; RG at 0 took 2.5 ohm. So gm Ls / Ct is a small part of R'S: RB
hangs on RFIN, where the gate coil transforms the 50 ohm source up to about 1.2 kohm in parallel, and a 10 kohm
shunt there loses about a tenth of the power (and adds its noise). The plan's note that RB's noise costs under
0.1 dB compared it with Req in series at the gate plane, the wrong node.

Failures met, each with its cause and fix (attempts 1 to 4 are the rs_prime row's recorded attempts):

1. **Attempt 1: the +40 fF row failed at ss_hot** (-7.82 dB). RB 40 kohm with the board's Cdc 25 pF (RB Cdc
   stays 1 us, the settling time the trim procedure allows after EN), Ls 0.12 nH, M1 120 um (48 x 2.5 um, the
   replica one such finger) with MCX 17.4 um for the resonance: R'S at the best code 38.1 (tt), 34.4 (ss_hot),
   38.8 (ss_cold), 42.2 ohm (ff_cold); NF 1.34 dB at tt; best S21 at ss_hot 14.54 dB; P1dB -19.04 / -19.72 dBm.
   Cause: a lower R'S tolerates less reactance at the band's edge, and 40 fF on RFIN moves the input resonance
   3.5 to 4% (the pad's capacitance is in the gate coil's transformation); at ss_hot the resonance sits low and
   R'S is lowest at code 0 (32.5 ohm), so 1.25 GHz with +40 fF fails first.
2. **Attempt 2: on-chip Ls 0.05 nH put R'S inside 32 to 40 ohm at all four corners** (36.1, 32.7, 36.7,
   39.8 ohm), **but the +40 fF row failed at ss_hot and ss_cold** (-7.44 and -7.78 dB) and ff_cold's P1dB came to
   -19.97 dBm. The window and the +-40 fF rows cannot both hold with R'S spread over the corners as it is.
3. **Attempt 3: the resonance moved up 0.5% (MCX 16.65 um) with Ls 0.08 nH**: R'S 37.0, 33.5, 37.7, 41.0 ohm;
   the +40 fF row at ss_hot -7.85 dB and the -40 fF row at ff_cold -7.91 dB, both short. Cause: R'S moved 6 ohm
   over the eight codes at tt and the resonance 0.7%, worst at the end codes that the +-40 fF rows take (the
   rows are worst over all codes). The drain tank reaches the input through the cascode: M2 at L 0.15 has a low
   output resistance, so N1 follows D and M1's Cgd carries it to the gate. In a scratch run with M2 at L 0.25
   (and its replica MC) the spread over codes fell to 3.4 ohm at tt and both rows cleared -8 dB (-8.18 and
   -8.05 dB). Fix: M2 201.6 um (48 x 4.2 um) at L 0.25, its width keeping VGS2 and so VCAS's headroom (VCAS
   1.42 V at ss_hot, 0.2 V across funl_bias's feed, power bench); the layout script takes M2's own finger width,
   length and pitch (the generator's pitch is 0.54 um at L 0.25: width = nf x 0.54 + 0.29 um, measured).
4. **The gain window is narrower than the corners' spread unless the output helps.** With the input at
   attempt 3's R'S and M2 at L 0.25, S21 at the best code went from 14.7 (ss_hot) to 19.0 dB (ff_cold), 4.3 dB
   against the window's 4.5. Most of the hot-to-cold spread is the drain coil's loss with its temperature
   coefficient: with the divider at 3.4 the 50 ohm load sat at D as 580 ohm against the coil's 174 ohm of
   parallel loss, so the coil took most of the drain current and its loss set the gain. Fix: C2 12 to 9 units
   (ratio 2.8, load at D 392 ohm) and Ld 1.75 to 1.88 nH to keep the tank's centre between codes 3 and 4 at tt;
   the load's larger share raises S21 most where the coil is lossiest (scratch estimate +0.6 dB at 105 C, +0.4
   at -40 C). The price is the loaded Q: 7.5 at tt and 8.7 to 8.9 at the cold corners (model bench), against
   the specification's "near 10" and the 9 of before.
5. **The first M2 at L 0.25 broke DRC** (capm.8 - via2.4, MIM spacing to via2, 18 places): M2 grew wider
   than M1, and the ring's stack to CVC's bottom plates ran into CVC. Fix: the transistor block is placed from
   the wider of M1 and M2 and from MCX's width (bx = xcv - max(w1, w2) - wxx - 12.92).
6. **Attempt 4 (committed, b14310c): the +-40 fF rows met, R'S over 40 ohm at ff_cold.** M1 108 um (48 x 2.25
   um, replica MR 2.25 um): the gate swing for a given input grows as R'S falls, and M1's larger overdrive at
   the same current keeps P1dB; its lower gm also lowers gm Ls / Ct. MCX 21.5 um (5 x 4.3 um) for the
   resonance; on-chip Ls 0.20 nH, the least that keeps the +40 fF row at ss_hot (0.15 nH gave -7.97 dB);
   RB 40 kohm (res_high_po, L 83.8 at W 0.69); RG 6.5 ohm (2.25 um fingers); the replica feed 11 to 10 units,
   which brings S21 at ff_cold under 19.5 dB and gives back 0.9 mW. Figures (sp, nf, power, model):

   | | tt | ss_hot | ss_cold | ff_cold |
   |---|---|---|---|---|
   | R'S at the best code (ohm) | 38.2 | 33.8 | 39.1 | **42.9** |
   | R'S over the 8 codes (ohm) | 37.5-40.0 | 33.2-35.1 | 38.2-41.6 | 41.7-44.0 |
   | input resonance at the best code (%) | +0.63 | +0.02 | -0.21 | +1.21 |
   | worst S11, band, 8 codes (dB) | -14.01 | -12.95 | -15.33 | -14.20 |
   | the same, RFIN -40 / +40 fF (dB) | -8.44 / -9.86 | -8.61 / -8.25 | -9.79 / -9.23 | -8.16 / -11.57 |
   | best code; S21 there (dB) | 3; 17.25 | 1; 15.21 | 1; 19.12 | 6; 19.43 |
   | model P1dB (dBm) | -18.93 | - | -18.69 | -19.38 |
   | least mu, 0.1-6 GHz | 1.0043 | 1.0056 | 1.0041 | 1.0032 |

   NF at tt 1.325 dB (was 1.72), power at tt 10.94 mW (was 11.858), I_D 5.7 mA at tt (model bench). The rs_prime
   row fails at ff_cold and stands on signoff/pending. Cause: R'S spreads 9 ohm over the corners at the stored
   code, wider than the 8 ohm window: gm Ls / Ct follows gm (27 mS at ss_hot to 39 mS at ff_cold on core_gm at
   5.7 mA), and the source's transformation Req follows the pad's capacitance (model bench: 180 ohm at ss_cold,
   161 ohm at ff_cold, so the same gate-plane resistance shows 12% more at the antenna port at ff_cold). Lowering
   R'S at ff_cold lowers it at ss_hot, where the +40 fF row sets the floor. A fix would narrow the spread, not
   move the level: a gate-plane capacitance that falls at ff_cold where the pad's rises, or a bias whose gm holds
   over the corners.

7. **The block benches kept the old circuit's levels.** cmp-offset measured funl_cmp's designed offset at the
   DETI levels of the input match of before (1.21, 1.02, 1.00, 1.33 V) and det_levels, sh_track and sh_supply
   drove funl_det with the old RFOUT level, so the offset quoted (4.8 to 7.6 mV) and sh_supply's figures were
   for a circuit no longer built. Cause: the higher gain raises RFOUT and lowers DETI, and those levels are
   typed into the decks and mk/blocks.mk. Fix: the levels from the crossings record of commit 460e971 (DETI
   1.17, 1.00, 0.94, 1.26 V) and run C12's sp (RFOUT 73 mV at tt, 90 mV at ss_cold); `make cmp-offset` gives
   6.8, 7.6, 4.0 and 5.6 mV (tt, ss_hot, ss_cold, ff_cold), so the dead band is 4.0 to 7.6 mV, and `make
   sh-supply` 0.52 mV at most at tt and 1.30 mV at ss_cold (5 MHz).

The trade, in short: the input's loss went first (RB), which bought gain, noise and R'S together; lower R'S
swings M1's gate further per input, so M1 narrowed to keep the compression; the cascode was lengthened so that
the drain tank stops moving R'S with the code; the output divider gave the load a larger share against the coil
so that the same die moves less from 105 C to -40 C. What is left is the corner spread of R'S (9 ohm) against
the window (8 ohm) and the +-40 fF rows: R'S is placed where those rows still hold at ss_hot.

## The held sample referred to the supply (funl_det's DETR, funl_sh's REF)

The aim (review T7; records: make supply-ripple): a ripple on VDD during the search, common to DETI and the held
SMP, is not read as a gain change. DETI follows VDD through the detector's load and follower (about 0.8 of VDD at
low frequency, less above a MHz), while SMP held on C_H to VSS stays put, so a 20 mV peak ripple put up to 16 mV
between them: about one dB of tone at ss_hot.

The fix: funl_det carries a replica of its chain with no tone (the gate bias, MD's twin at the same current, RL,
the filter and the follower, 25 uA in all), whose output DETR is C_H's bottom plate (funl_sh's new port REF). The
held sample then rides on VDD as DETI does, and the comparison keeps only the tone's part. A new block bench,
benches/blocks/sh_supply.sp (`make sh-supply`), holds the sample and puts 20 mV peak of sine on VDD at 0.1, 1 and
5 MHz, against a run with no ripple. Figures at tt (scratch runs of that deck at commit 76821e6):

| C_H's bottom plate on | 0.1 MHz | 1 MHz | 5 MHz |
|---|---|---|---|
| VSS (before) | 15.8 mV | 15.5 mV | 12.2 mV |
| VDD | -3.2 mV | | 13.3 mV |
| DETR (the replica) | 0.12 mV | 0.14 mV | 0.44 mV |

The deck kept in the project (`make sh-supply`, 2026-12-25) takes AMP at tt's RFOUT level after the input match
was lowered (73 mV; the scratch runs above took 62 mV) and runs the four corners: tt 0.35 / 0.34 / 0.52 mV,
ss_hot 0.18 / 0.18 / 0.44, ss_cold 0.76 / 0.81 / 1.30, ff_cold 0.57 / 0.57 / 0.65 mV at 0.1 / 1 / 5 MHz (the
first signed: -0.35 mV at tt), against a 1 dB step of 21 mV or more (ss_hot) and 40 mV or more (ss_cold).

Failures met, each with its cause and fix:

1. **C_H's bottom plate on VDD was not enough** (from -3.2 mV at 0.1 MHz to 13.3 mV at 5 MHz). Cause: DETI
   follows VDD by about 0.8, not one for one, and falls behind it above a MHz (the follower's and the filter's
   poles). Fix: a replica with the same devices, bias and filter, so that the held side follows VDD as DETI does
   at every frequency.
2. **The replica's follower was kicked by the comparator.** With no capacitor on DETR it swung 16 to 30 mV at
   each strobe and sat 0.5 mV low while strobing; the crossbar moved 64% of DETI - SMP onto SMP over 15 swaps
   (54% with C_H on VSS) and the hold step was -0.93 mV (tt). Cause: the preamp's input gates and the crossbar
   hand charge onto SMP at each strobe and swap, and through C_H it lands on DETR's follower. A capacitor on DETR
   alone made DETR lag VDD above a MHz (1.4 mV at 5 MHz). Fix: 0.51 pF MIM on DETR and its twin on DETI
   (funl_det's CR and CI), so that both followers lag alike: 0.44 mV at 5 MHz, 52% over 15 swaps (sh_supply,
   sh_track at tt).
3. **With CI and CR in, the sample's dummy took back too much charge** (hold step -0.58 mV at tt, -0.57 at
   ss_hot, -0.53 at ff_cold with MDM at 0.62 of MS, on sh_track). Cause: the hold step's split between C_H and
   the source side changed with the source's new capacitance. Fix: MDM at half of MS (2.0 um): -0.24 mV at tt,
   -0.20 mV at ff_cold.

4. **The comparator's offset at ss_cold fell with the change** (not fixed). In run C12 detcomp's 30 ss_cold
   samples gave a mean offset of 3.6 mV (sigma 1.9), against 4.4 (2.1) in run C11, so 4 of 30 fall under the
   1.5 mV that the pedestal needs for a search with no tone to tie (13% of parts by the normal estimate, 8% in
   C11); the other corners stay at 6.9 to 7.4 mV. Its cause was not run down (the new loads on DETI and SMP, CI
   and the sample's smaller dummy, are the candidates). It stands on signoff/pending (s7_dead_band); the
   detector_step row holds.

The price: 25 uA more in funl_det while ENCAL is high (none after the trim): 54.5 to 60.0 uA in all
(det_levels in the crossings record of commit 460e971; 59.98 uA at ss_hot), at the plan's 60 uA budget for
funl_det with no margin left. The block decks and the model bench's core deck take funl_det's new port. The whole search with the ripple is in the record of the search over
supply (doc/records/supply_ripple.md).

## Power-down and the low-power mode (EN low, LP high; reviews C1, C6)

The plan's "Power-down and low-power modes". EN low is the power-down: funl_bias holds VG, VCAS and VBD at VSS
and turns every mirror off; with ENCAL low the detector, sample and comparator are off. LP, a new static pin,
selects the low-power mode in funl_bias alone: MRL, a twin of the replica finger MR (one finger of M1), joins MR
with its gate put on VG by a transmission gate (MSLN, MSLP), so the same feed current sets VG for half the width
ratio. BT's steps feed the same
node, so they scale with it. The benches: benches/pd.sp (the supply current from a transient with IREF still
driven, and S21 at every code with EN low), the power, sp and nf benches with `at = {lp = 1}`, the trim bench's
.ac with LP high at the normal mode's codes, the wake-up read from its EN step, and its mode-change run (LP
toggled with the tone on, the stored code on TC).

Figures from `signoff sim signoff/funl.toml BENCH` on the tree of commit 05b5291 (2026-12-25) for the power-down
and the wake-up, which run C16 (commit c1780c9) gave to the digits shown, with the wake-up at ss_hot, 3.41 us; the
low-power mode's from `signoff sim` (power, sp, nf, model with `--at lp=1`; trim at tt) on the circuit of failure
3's fix (MRL switched at its gate). tt / ss_hot / ss_cold / ff_cold:
- power-down: VDD current 0.0065 / 0.095 / 0.00087 / 0.0020 uA (funl_clamp and funl_decap in), S21 with EN low
  -38.3 / -40.7 / -37.2 / -36.3 dB at most over the codes and the band; 5.98 / 6.28 / 5.73 / 5.55 mA before EN
  fell;
- low-power mode: power 6.08 / 5.83 / 5.25 / 6.05 mW (11.00 mW in the normal mode at tt; the core takes about 52%
  of its current at tt, under review C6's 57%); the best code 3 / 1 / 1 / 6, the normal mode's; its S21 15.65 /
  13.91 / 17.46 / 17.51 dB (1.2 to 1.9 dB below the normal mode's); worst S11 -11.91 / -11.45 / -12.81 / -11.92
  dB; R'S 33.6 / 30.9 / 34.0 / 35.9 ohm (0.87 / 0.91 / 0.86 / 0.83 of the normal mode's, review C1's 0.8 to
  0.9), the input resonance +0.79 / +0.23 / -0.17 / +1.33%; the worst NF over the codes 1.43 / 1.85 / 1.13 / 1.12
  dB; the model's S21 within 0.077 / 0.090 / 0.110 / 0.075 dB of the transistors';
- wake-up, from EN's edge until the tone's gain stays within 0.5 dB of its value 10 us later: 3.26 us at tt and
  3.80 us at ss_cold (the first microsecond passes below -30 dB while RB charges the 25 pF DC block to M1's
  threshold);
- mode change at tt: LP up settles in 1.65 us (tau 1.21 us, to 15.63 dB), LP down in 0.75 us (tau 0.89 us, to
  17.21 dB); the bank pins never left their rails.

Failures met, each with its cause and fix:

1. **The first power-down drew 39.9 uA at tt** (benches/pd.sp, against the 1 uA aim). Found with an ammeter on
   each leaf's supply in a scratch copy: funl_bank's three VDD/2 dividers (RH + RL, 90 kohm each, the off
   switches' drain bias of "The bank's off switches biased below VDD") hang on VDD with nothing to turn them off,
   30 to 40 uA over the corners. Fix: funl_bank's supply pin is VBK, which funl_bias's MPK (pfet 4/0.15, gate ENB)
   feeds from VDD with EN high (25 mV at 40 uA, 12 mV on the off drains' bias) and lets go with EN low: 0.0065 uA
   at tt. The slip is planted as a fault (tests/faults/bank_dividers_on_vdd.patch, row pd_current).
2. **The mode change's end value was not its final one.** The first reading took each mode's gain over the last
   100 periods of its 3 us; at tt LP up read 1.21 us to a gain of 15.90 dB while the windows were still falling
   0.03 dB every 0.2 us (RB Cdc with M1's input, tau 1.2 us: 3 us leaves about 8% of the 1.5 dB step). Fix: the
   final value of each mode is one exponential fitted to its last 1.5 us and extrapolated (15.74 dB, within
   0.02 dB of the .ac's 15.76 at code 3 with LP high, on the circuit of before failure 3's fix): LP up 1.55 us.
3. **LP's switch in MRL's drain dropped up to 0.37 V** (found at review: its note claimed tens of mV). MSL (nfet
   2/0.15) between VG and MRL's drain, gate on LP, sees VGS of only about 1.05 V (its source sits at VG less the
   drop) and carries MRL's 63 to 76 uA: an operating point with LP high read 149 / 313 / 372 / 61 mV across it
   (tt / ss_hot / ss_cold / ff_cold), and MRL carried 93 / 89 / 83 / 96% of MR's current, so the ratio moved with
   the corner. Five times wider it still dropped 264 mV at ss_cold. Fix: MRL diode-connected beside MR (drain on
   VG) and switched at its gate, which carries no current: a transmission gate (MSLN, MSLP, 1/0.15) puts GL on
   VG with LP high and MSLD holds it at VSS with LP low, with an inverter for LPB. MRL is then MR's exact twin;
   the core's share at tt went from 54% to 52% and S21 with LP high from 15.76 to 15.65 dB at tt, 14.06 to 13.91
   dB at ss_hot.

Not a row, found on the way: with LP high the input match does not hold review S3's ±40 fF on RFIN at every
corner: worst S11 -7.55 / -8.85 dB (tt, -40 / +40 fF), -7.77 / -7.75 (ss_hot), -8.78 / -8.15 (ss_cold), -7.25 /
-9.89 dB (ff_cold; failure 3's circuit); the normal mode holds -8 dB there (rows s11_rfin_low and s11_rfin_high). The lower gm lowers
R'S, and with RFIN's capacitance off its value the resonance moves 3 to 5%.

CI's time with the modes (run C16, 1561 s against C15's 1741 s): the EN step at a third corner (13.6 us of tone
transient) and the mode change at tt (6.3 us) would have put the trim bench's chain at tt at about 25 minutes, one
run after another (a scratch signoff sim of the trim bench at tt: 12:24 to 12:49 with other runs beside it). The
trim bench now runs the EN step, the run with no tone and the mode change at once, each in a folder of its own
(tt: 17.7 minutes in C16), and detcomp's second transient stops once CMP has risen past 0.9 VDD: a tt run took
18.5 of its 62 s there, CMP rises at about 1.8 of the 2.6 us, and two samples run before and after gave the same
figures to the digits printed.

## The bias trim made binary (funl_bias's trim switches)

The specification names a current-mirror bias with a 4-bit binary trim of its ratio: BT[3:0] adds 1, 2, 4 and 8
fingers of MT (1.35/0.5 on PB) to the replica's feed, 8 the nominal. The bench: benches/bias_trim.sp (bench
bias_trim, row bias_trim_monotonic), the whole macro on the board at an operating point for each code 0 to 15,
which reads the core's current in Ld, the bits' weights and the range. Before it, every bench drove BT = 8 and
none stepped it. Figures from `signoff sim signoff/funl.toml bias_trim --corner C` (tt / ss_hot / ss_cold /
ff_cold); the switches' drops from an operating point of funl_bias alone (IREF 100 uA, a scratch deck). The
circuit of the fix is commit 196c88a's.

1. **BT 8 drew less current than BT 7, and the trim was not binary** (commit 6a0abf6's circuit): the core's
   current fell 152 / 151 / 187 / 158 uA from code 7 to code 8, against a mean step of 129 / 122 / 117 / 133 uA,
   and bits 1 to 3 weighed 1.84, 3.21 and 5.15 LSB at tt (4.71 for bit 3 at ss_cold); codes 0 to 15 spanned
   -15.9% to +18.3% of code 8's current at tt. Cause: MS0 to MS3 were the same 2/0.15 pfet, each in series with
   the source of a branch of 1, 2, 4 or 8 fingers, so each switch dropped in proportion to its branch's current:
   9.4, 17.3, 30.4 and 49.4 mV at tt (MS3 44 to 57 mV over the corners), and the drop degenerates the wide
   branches most. The note beside the switches ("40 mV drop at most") was not checked against the branch
   currents. Fix: one 2/0.15 switch for each finger (MS_k is 2^k of them in parallel), so every branch drops the
   same, 9.4 mV at tt and 8.4 to 10.9 mV over the corners, and the bits weigh 2.00, 3.99 and 7.93 LSB at tt
   (7.86 to 8.03 for bit 3 over the corners).
2. **With the switches alone, the core took 8 to 10% more current at code 8** (6.17 / 6.47 / 6.00 / 5.66 mA
   against 5.69 / 6.00 / 5.45 / 5.16): bit 3 now gives its full 8 fingers. Fix: the feed's base recentred, MPR
   from 10 units to 9 and MPR2 from 1.4/0.5 to 1/0.5 (9 units with MPR2 at 1.4/0.5 left 5.74 mA at tt): the core's
   current at code 8 is 5.70 / 6.00 / 5.53 / 5.21 mA, +0.2 / 0.0 / +1.4 / +0.9% (ss_cold gains most because its
   old MS3 dropped most; the base's cut tracks the corners a little differently from the fingers it stands for).

Figures on the fix's circuit: the least step 169 / 159 / 163 / 177 uA (row bias_trim_monotonic, at least 0),
codes 0 and 15 at -24.5 / -22.5 / -24.2 / -27.3% and +21.0 / +18.9 / +20.8 / +23.9% of code 8's current, 3.0% a
step at tt; with LP high at tt the least step is 89 uA and the bits weigh 2.00, 4.00 and 7.99. The rows nearest
their limits (sp at the four corners): S21 at the best code 17.20 / 15.15 / 19.08 / 19.39 dB (run C16: 17.19 /
15.15 / 19.05 / 19.37), R'S 38.5 / 34.1 / 39.5 / 43.24 ohm (run C16: 38.5 / 34.1 / 39.4 / 43.16; ff_cold's is the
listed miss rs_prime). The
record's case at -22 dBm (`signoff sim benches/records/records.toml p1db_tran --at pin=-22`, best code): M2's
drain-source peak 2.1575 V at ff_cold and 1.7417 V at ss_cold, against 2.1554 and 1.7383 V on the old circuit run
beside it (s8_device_voltage). The comparator's offsets with mismatch at ss_cold (`signoff sim signoff/funl.toml
detcomp --corner ss_cold --samples 30`, both circuits): 3.51 (sigma 2.39) mV with 6 of 30 under the 1.5 mV dead
band, against 3.52 (2.40) mV and 6 of 30: the same draws, since no device was added (s7_dead_band). No listed
miss moved by a tenth.
