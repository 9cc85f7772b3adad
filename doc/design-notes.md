# Funl design notes

Each design failure met on the way, with its cause and its fix. Figures are from the scratch and bench runs named
beside them (schematic, estimated wire loads; the corner named).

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
