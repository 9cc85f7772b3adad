# Funl: 1.2276 GHz trimmed LNA macro, SKY130 — engineering datasheet

Funl is a low-noise amplifier hard macro for the GPS L2 band (1.2276 GHz) on SkyWater SKY130 (sky130A, 1.8 V
devices only). An inductively degenerated cascode amplifies the antenna signal. Its input match is deliberately
imperfect: the pad and ESD capacitance transform the 50 ohm antenna through an off-chip 33 nH gate coil (after
Leroux, Janssens and Steyaert, IEEE JSSC 2002). Its output is a drain tank with a capacitive-divider match. A
3-bit MIM bank on the tank is set once in production. An on-chip search finds the bank code: a square-law
detector, a held sample and a StrongARM comparator, driven by SystemVerilog logic against a -30 dBm test tone.

This is an engineering datasheet of a design that has not been fabricated. Every figure comes from simulation and
names where it comes from:
- **extraction**: transistors in ngspice with the four drawn leaves (funl_esd, funl_core, funl_bank, funl_clamp) as their
  Magic extraction (capacitance only). The other leaves are schematics with estimated wire loads. The coils are
  lumped, and the package's bondwires are on every pin.
- **model**: the real-number SystemVerilog model (model/funl_model.sv), with parameters from block runs at the
  same corner.
- **record**: a recorded transistor run outside CI, in doc/records/.

Unless a row says otherwise, its figures are from run **C12**, defined under Conditions.

## Pins

Every bench puts the package's bondwires on the pins below (benches/board.spice). Each wire is 1 nH at Q 30 at
f0; parallel wires are lumped as one coil, with no mutual coupling counted.

| pin | dir | function | bondwires assumed |
|---|---|---|---|
| RFIN | in | Antenna port, behind an off-chip 33 nH gate coil (Q 30) and a 25 pF DC block on the board. | 1 |
| RFOUT | out | 50 ohm RF output, DC-free (series MIM C1). | none: the port is at the pin |
| VDD | supply | 1.8 V nominal, 1.62 to 1.98 V. The drain coil returns here through on-chip decoupling. | 1 |
| VSSI | ground | The input's ground: Ls's return, the RF pad and its clamps, the bias resistor RB, the core's bodies and the cascode gate's decoupling. Its wires are part of the source degeneration (0.33 nH of the 0.53 nH). | 3 |
| VSS | ground | The output's ground and everything else: bank, decoupling, bias, detector, comparator, logic. | 4 |
| IREF | in | 100 uA reference current into the macro. Every bias mirrors it. | none |
| EN | in | High enables the bias. Low is the power-down: the gate, VCAS and VBD at VSS, the bank's dividers off; with ENCAL low the detector, sample and comparator are off too. | none |
| LP | in | High selects the low-power mode: the bias replica's ratio halves, the core runs at about 52% of its current, BT still trims around it. Static. | none |
| BT[3:0] | in | Bias trim, binary: 8 nominal. Codes 0 and 15 give -24.5% and +21.0% of code 8's drain current at tt, 3.0% a step (-22.5 to -27.3% and +18.9 to +23.9% over the four corners; bias_trim bench, run C19: `bash .ci/run` on commit 568f3e8). Static. | none |
| DET | out | Detector voltage, buffered, for a probe (benches load it with 2 pF). | none |
| TCLK | in | Trim clock, 50 MHz. | none |
| RST_N | in | Reset, active low, asynchronous assertion. Loads TC into CODE and clears DONE. | none |
| ENCAL | in | High enables the detector, sample, comparator and the search. Low freezes CODE and DONE. | none |
| TC[2:0] | in | Stored production code. It is CODE whenever no search is running or has ended. Static. | none |
| CODE[2:0] | out | Tank code in use (the bank's B[2:0]). | none |
| DONE | out | The search ended on a decided code. | none |

## Conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 105 | C |
| reference current IREF | | 100 | | uA |
| frequency | | 1.2276 | | GHz |
| source and load | | 50 | | ohm |
| trim clock TCLK | | 50 | | MHz |

The four corners judged:

| corner | process | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 105 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |

Run **C12**: `bash .ci/run` on a clean clone of commit 023bdbe, 2026-12-25 (01:57 to 02:15 UTC), with an empty
HOME, on 8 cores. It runs `make test`, then `signoff run` on each configuration in signoff/.

## Electrical characteristics

At 1.2276 GHz, 50 ohm ports, IREF 100 uA, BT = 8, -30 dBm tone for the search.

**Before trim** means the reset code, TC = 4. **After trim** means the code that the search chose on transistors
with the logic in the loop (trim bench).

| parameter | tt | ss_hot | ss_cold | ff_cold | limit | from |
|---|---|---|---|---|---|---|
| S21 before trim (code 4) | 17.23 dB | 12.13 dB | 15.20 dB | 17.42 dB | (none) | extraction, sp |
| NF before trim (code 4) | 1.33 dB | 1.69 dB | 1.04 dB | 1.04 dB | (none) | extraction, nf |
| code chosen by the search | 3 | 1 | 1 | 6 | | extraction + logic, trim |
| S21 after trim | 17.25 dB | 15.21 dB | 19.12 dB | 19.43 dB | ≥ 12 dB (project: 15 to 19.5 dB) | extraction + logic, trim |
| loss against the best of the 8 codes | 0 dB | 0 dB | 0 dB | 0 dB | ≤ 1 dB | extraction + logic, trim |
| -30 dBm tone's gain after the search, ENCAL low | 17.28 dB | 15.20 dB | 19.16 dB | 19.43 dB | ≥ 12 dB | extraction + logic, trim |
| the same with the code found at 27 C, 1.8 V applied through TC | 17.28 dB | 15.20 dB | 19.16 dB | 19.43 dB | ≥ 12 dB | extraction + logic, trim |
| NF after trim (the best code) | 1.32 dB | 1.67 dB | 1.03 dB | 1.05 dB | ≤ 4.5 dB (3.0 stretch at tt) | extraction, nf |
| R'S, the real part at the antenna port, at the best code | 38.2 ohm | 33.8 ohm | 39.1 ohm | 42.9 ohm | project: 32 to 40 ohm (missed at ff_cold) | extraction, sp |
| the same over the 8 codes | 37.5 to 40.0 ohm | 33.2 to 35.1 ohm | 38.2 to 41.6 ohm | 41.7 to 44.0 ohm | | extraction, sp |
| input resonance against f0, at the best code | +0.63% | +0.02% | -0.21% | +1.21% | project: within ±2% | extraction, sp |
| worst S11, 1.21 to 1.25 GHz, all 8 codes | -14.01 dB | -12.95 dB | -15.33 dB | -14.20 dB | ≤ -8 dB (project: ≤ -10 dB) | extraction, sp |
| the same with RFIN's capacitance -40 / +40 fF | -8.44 / -9.86 dB | -8.61 / -8.25 dB | -9.79 / -9.23 dB | -8.16 / -11.57 dB | ≤ -8 dB | extraction, sp |
| least mu, 0.1 to 6 GHz, all codes | 1.0043 | 1.0056 | 1.0041 | 1.0032 | ≥ 1 | extraction, sp |
| input P1dB at the best code | -18.93 dBm | -18.53 dBm | -18.69 dBm | -19.38 dBm | ≥ -22 dBm (project: ≥ -20 dBm cold) | model |
| IIP3 at the best code | -9.58 dBm | -9.16 dBm | -9.06 dBm | -10.09 dBm | ≥ -12 dBm (stretch) | model |
| model S21 against transistors, worst of 8 codes | 0.06 dB | 0.06 dB | 0.07 dB | 0.06 dB | ≤ 1 dB | model, extraction |
| supply power, every block on, comparator clocked | 11.00 mW | | | | ≤ 17 mW at tt | extraction, power |
| RFOUT ring-down 200 ns after a 50 mV supply step | -123.9 dB | -113.8 dB | -122.6 dB | -122.4 dB | ≤ -40 dB (project) | extraction, kick |
| RFOUT residual beside the tone | -66.4 dBc | -66.7 dBc | -66.3 dBc | -67.0 dBc | ≤ -40 dBc (project) | extraction + logic, trim |
| search time, RST_N release to DONE | 2.31 us | 1.67 us | 1.67 us | 2.95 us | | extraction + logic, trim |
| detector step, 1 dB at -30 dBm (30 seeds) | 41.5 to 45.9 mV | 21.2 to 22.7 mV | 39.6 to 77.0 mV | 73.1 to 83.5 mV | | extraction, detcomp |
| comparator offset, mean ± 3 sigma, in 1 dB steps (30 seeds, the macro's own comparator) | 0.04 to 0.30 | 0.03 to 0.60 | -0.03 to 0.14 | 0.02 to 0.16 | within ±1 step | extraction, detcomp |
| comparator offset, mean (sigma), with the designed dead band | 7.4 (1.9) mV | 7.0 (2.1) mV | 3.6 (1.9) mV | 6.9 (1.8) mV | | extraction, detcomp |

With no tone at tt, the search ended on TC = 5 with DONE low (review S7; rows s7_no_tone_code and
s7_no_tone_done).

The logic has been through the kit's stock OpenROAD flow (sky130hd, slow and fast corners, 5% derate). It
routed with 0 violations, with setup slack 3.34 ns and hold slack 0.11 ns at 50 MHz, and has 120 cells after
Yosys synthesis. Its Verilator bench around the model ran 171 cases with 0 failures, together with the Icarus
reset test.

## Power-down and low-power mode

EN low powers the macro down (ENCAL low too); LP high selects the low-power mode, in which the bias replica's
ratio halves. The trim runs once per part, in the normal mode: the low-power mode uses the code it stored.
Figures from run **C18**, defined under Results in the README (`bash .ci/run` on a clean clone), extraction; the
trim bench's with the logic in the loop. The rows with no limit of their own (mu, P1dB and IIP3 with LP high) are
from the same run's sp and model folders with LP high; RFIN's capacitance off its value with LP high is from
`signoff sim signoff/funl.toml sp --at lp=1` on the same circuit.

| parameter | tt | ss_hot | ss_cold | ff_cold | limit (project) | from |
|---|---|---|---|---|---|---|
| VDD current, EN and ENCAL low, IREF driven | 0.0065 uA | 0.095 uA | 0.00087 uA | 0.0020 uA | ≤ 1 uA at tt, ≤ 10 uA | pd |
| S21 with EN low, 1.21 to 1.25 GHz, worst of 8 codes | -38.3 dB | -40.7 dB | -37.2 dB | -36.3 dB | ≤ -20 dB | pd |
| wake-up: EN's edge to the tone's gain within 0.5 dB of its final value, stored code on TC | 3.26 us | 3.41 us | 3.80 us | | ≤ 5 us (tt, ss_cold) | trim (EN step) |
| supply power, LP high (off tt: signoff sim) | 6.08 mW | 5.83 mW | 5.25 mW | 6.05 mW | ≤ 7.5 mW at tt | power |
| S21, LP high, at the normal mode's stored code | 15.65 dB | 13.91 dB | 17.46 dB | 17.51 dB | ≥ 12 dB | trim (.ac) |
| the same below the best of the 8 codes, LP high | 0 dB | 0 dB | 0 dB | 0 dB | ≤ 1 dB | trim (.ac) |
| the best of the 8 codes, LP high | 15.65 dB (code 3) | 13.91 dB (code 1) | 17.46 dB (code 1) | 17.51 dB (code 6) | | sp |
| NF, LP high, worst of 8 codes | 1.43 dB | 1.85 dB | 1.13 dB | 1.12 dB | ≤ 4.5 dB | nf |
| worst S11, LP high, 1.21 to 1.25 GHz, all 8 codes | -11.91 dB | -11.45 dB | -12.81 dB | -11.92 dB | ≤ -8 dB | sp |
| the same with RFIN's capacitance -40 / +40 fF (signoff sim) | -7.55 / -8.85 dB | -7.77 / -7.75 dB | -8.78 / -8.15 dB | -7.25 / -9.89 dB | (none; pending lp_rfin_tolerance) | sp |
| R'S at the best code, LP high (normal mode beside it) | 33.6 (38.5) ohm | 30.9 (34.1) ohm | 34.0 (39.4) ohm | 35.9 (43.2) ohm | 26.5 to 40 ohm | sp |
| input resonance against f0, LP high (normal mode beside it) | +0.79% (+0.50%) | +0.23% (-0.11%) | -0.17% (-0.33%) | +1.33% (+1.06%) | within ±2% | sp |
| model S21 against transistors, LP high, worst of 8 codes | 0.077 dB | 0.090 dB | 0.110 dB | 0.075 dB | ≤ 1 dB | model |
| least mu, 0.1 to 6 GHz, all codes, LP high | 1.0043 | 1.0056 | 1.0041 | 1.0032 | (none) | sp |
| input P1dB at the best code, LP high | -18.02 dBm | -18.39 dBm | -17.63 dBm | -17.05 dBm | (none) | model |
| IIP3 at the best code, LP high | -9.06 dBm | -9.34 dBm | -7.77 dBm | -7.97 dBm | (none) | model |
| mode change, LP up / LP down: settling to 0.5 dB | 1.65 / 0.75 us | | | | ≤ 2 us at tt | trim (mode change) |

In the mode change (tt, the -30 dBm tone on, TC = 3, ENCAL low) the tone's gain moved from 17.21 to 15.63 dB and
back (each mode's final value one exponential fitted to its last 1.5 us: tau 1.21 us going down, 0.89 us going
up); the bank pins did not leave their rails. The normal mode's R'S and resonance in brackets are run C16's. Not run with LP
high: the ring-down after a supply step (kick), the detector and comparator (the search runs in the normal mode
only) and the compression record.

## Main curves

All from run C12's run folders, made by `make plots` (doc/plots/curves.py). The layout picture comes from
`make layout-png`.

![S21 against frequency at every tank code, tt](plots/s21_codes_tt.png)

![S11 over the band, every code, four corners](plots/s11_band.png)

![S21 and NF after trim against corner](plots/trim_corners.png)

![the trim search at tt: DETI, the held sample, the logic's signals and the code](plots/search_tt.png)

![the drawn leaves: funl_esd, funl_core, funl_bank](layout.png)

## Compression and device voltages

Compression of the macro at its best code, from doc/records/r10_p1db.md (`make record-r10`, commit b75c351).
That record holds the whole macro on transistors, drawn core extracted, ENCAL low, at each input level. The
model's figure is beside it.

| corner, code | P1dB, transistors (record) | P1dB, model | compression at -22 dBm, transistors | IIP3, model |
|---|---|---|---|---|
| ss_cold, 1 | -17.66 dBm | -18.69 dBm | 0.32 dB | -9.06 dBm |
| ff_cold, 6 | -18.28 dBm | -19.38 dBm | 0.39 dB | -10.09 dBm |

The model fits the core's transfer as a DC sweep into the tank's resistance. It compresses about 1.0 to 1.1 dB
earlier than the transistors' transient, so the p1db row, judged on the model, is the conservative figure.

Peak device voltages at -22 dBm, from the same record:

| corner | D (drain) to VSS | D's swing | M1's drain current, peak (least) | M2 drain-source | off bank switches' drain to source and body (lowest) | RFIN to VSSI (nfet clamp) | VDD to RFIN (pfet clamp) |
|---|---|---|---|---|---|---|---|
| ss_cold (1.62 V) | 2.24 V | 0.62 V | 10.6 mA (1.5 mA) | 1.74 V | 1.34 V (0.29 V) | 1.15 V | 0.77 V |
| ff_cold (1.98 V) | 2.61 V | 0.64 V | 10.6 mA (1.2 mA) | 2.16 V | 1.51 V (0.48 V) | 1.08 V | 1.19 V |

D's swing is its largest excursion from its mean over the window. M1's current is the device's conduction current
(no charging current of its capacitances); it rests at 5.7 mA (tt) and does not yet clip at zero at -22 dBm.

The off bank switches' drains sit at VDD/2 on a divider in each bit. With the -30 dBm trim tone their peak
drain-to-source (and drain-to-body: a switch's source and body are both VSS) is 1.09, 0.96, 1.05 and 1.22 V at tt,
ss_hot, ss_cold and ff_cold, worst over codes 0 to 6 (bank_off bench, `signoff sim signoff/funl.toml bank_off
--corner C`, commit 25f28cd; row bank_off_vds, at most 1.98 V at ff_cold).

## Absolute maximum ratings

| parameter | limit | note |
|---|---|---|
| VDD | 1.98 V | The top of the operating range. No higher rating is claimed for the kit's 1.8 V devices. |
| RF input level at RFIN | -22 dBm | See the text below. |
| IREF | 100 uA | The design value. No higher level was simulated. |
| junction temperature | -40 to 105 C | The operating range. |
| ESD | not characterised | See "Supply clamp and ESD" below: funl_clamp between VDD and VSS, the pad's grounded-gate nfet and gate-tied pfet clamps, and diodes between the ground pins; every strike figure is a simulation estimate, and the record of strikes between pins is incomplete. |

## Supply clamp and ESD

funl_clamp is an RC-triggered clamp between VDD and VSS at the VDD pad (RT x CT 1.0 us at tt, MCL 2.56 mm at
L 0.18, drawn). funl_esd carries the pad's clamps and, between the ground pins, DD (VSS to VSSI) and DN (VSSI to
VSS), 864 um of junction edge each. The kit's BSIM and diode models are outside their range at strike currents
(no snapback, no heating, no series resistance in the diode model; the transistors' junctions sit behind a fixed
50 ohm body network): **every strike figure here is an estimate.**

The clamp with funl_decap behind the 1 nH VDD bond (benches/blocks/clamp.sp, rows of the project's own; run
`signoff sim signoff/funl.toml clamp --corner C`, commit 3dfdbb7, the commit of run C14):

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

At 105 C with the tt process the clamp's current at 1.98 V is 0.41 uA (`signoff sim signoff/funl.toml clamp
--corner tt --at temp=105`, commit fe49bb1).

Strikes between pins of the whole macro, unpowered, the other supply pins floating (make record-hbm,
doc/records/hbm.md, commit 76b1f4a; 2 kV HBM: 1.25 A peak). "Diodes": the strike's forward junctions (MP1's and
MN1's drains, MCL's drains) also stand as the kit's diodes of their extracted size; the kit's transistor models
alone put each drain junction behind a fixed 50 ohm body network.

| strike | path | peak voltage, tt / ss_hot | aim |
|---|---|---|---|
| VDD against VSS, +2 kV | funl_clamp's MCL | no figure in this record (the first record, commit fe49bb1, with the charged capacitor behind a switch: 1.99 / 2.08 V, diodes) | ≤ 2.5 V |
| VDD against VSS, -2 kV | MCL's drain junctions, forward | no figure / -0.76 V (diodes); -3.24 / -3.58 V (transistor models alone) | (none in the plan) |
| RFIN against VSSI, +2 kV | MP1's drain junction into VDD, funl_clamp, DD into VSSI | 4.05 / 3.84 V (diodes; on the way VDD - VSS 2.00 / 2.07 V, VSS - VSSI 1.01 / 0.85 V); no figure with the transistor models alone | ≤ 4.5 V |
| RFIN against VSSI, -2 kV | MN1's drain junction | no figure | ≥ -2 V |
| VSS against VSSI, +2 kV | DD | 1.01 / 0.85 V (diodes) | ≤ 1.5 V |
| VSS against VSSI, -2 kV | DN | -0.94 / -0.84 V (diodes) | ≥ -1.5 V |

15 of the record's 24 runs stop in ngspice, so the table is incomplete (signoff/pending: hbm_strike_record). The
kit's diode_pw2nd_05v5 steps its charge at 0.1 V forward, and where a floating net drifts across it slowly no
time step converges; with the transistor models alone, RFIN runs to tens of volts in a positive strike's first
nanosecond (MP1's drain junction behind the 50 ohm body network) and the run stops there. In silicon VSS and VSSI
also meet through the p-substrate (funl_esd taps it at VSSI, funl_clamp and funl_bank at VSS), a path that no
netlist holds yet (signoff/pending: substrate_between_grounds).

**RF input level.** The ceiling is the level of the compression specification (-22 dBm), and it is not a
reliability rating. At -22 dBm and 1.98 V, M2's drain-source peaks at 2.16 V (ff_cold), above the 1.8 V devices'
1.98 V operating range; it reaches 1.98 V at about -26 dBm (1.85 V at -30 dBm). The off bank switches stay within it up to about
-14 dBm at ff_cold (1.88 V peak at -16 dBm, 1.99 V at -14 dBm). The overstress is listed on signoff/pending
(s8_device_voltage).

## Production trim procedure

The trim runs once per part, on the tester, at 27 C and 1.8 V. The code it finds is stored off-chip (or in fuses
outside this macro) and applied through TC[2:0] at every power-up. The trim bench also runs the search at each
corner's own supply and temperature and applies the code found at 27 C and 1.8 V through TC.

1. **Supply.** Set VDD to 1.8 V and let it settle. During the search, about 3 us, VDD may carry a ripple of up to
   20 mV peak, as a sine at 0.3 or 1 MHz (the two frequencies run). The held sample's capacitor is referred to DETR, the detector's replica
   with no tone, so a ripple that DETI and SMP share is not read as a gain change. The supply-ripple record
   (doc/records/supply_ripple.md, `make supply-ripple`) ran 20 mV peak at 0.3 and 1 MHz, four phases each, at
   ss_hot and ff_cold (the search at the corner and at 27 C and 1.8 V with the corner's process): no case lost
   gain. Larger ripple, other frequencies and supply steps during the search were not run as a whole search (the
   block bench sh_supply, `make sh-supply`, puts at most 1.30 mV of error on the held comparison at 5 MHz, ss_cold,
   against a 1 dB step of 40 mV or more there).
2. **Bias.** Apply IREF = 100 uA and BT = 8, then raise EN.
3. **Reset.** Hold RST_N low for at least 10 us after EN rises: 10 RB·Cdc with RB = 40 kohm and the board's
   Cdc = 25 pF. This lets the gate's DC level settle through RB. Keep TC at the default code 4 for a first
   trim.
4. **Tone.** Apply 1.2276 GHz at -30 dBm available at the antenna port, within -32 to -28 dBm. The
   tone-tolerance record (doc/records/tone_tolerance.md, `make tone-tolerance`) ran -32 and -28 dBm at the four
   corners with nominal devices, and at ss_hot and ff_cold with the comparators of the largest and least offset of
   30 mismatch samples: the stored code lost at most 0.134 dB. The logic bench also covers -33 and -27 dBm on the
   model (review R8).
5. **Search.** Raise ENCAL with TCLK running at 50 MHz, then release RST_N. The search starts 20 TCLK cycles
   later (two synchroniser flops each for RST_N and ENCAL, and 16 cycles of settling). It tries codes 0 to 7,
   16 cycles each. It ends after a code decided worse, or after code 7, and stores the middle of the run of
   codes tied with the best (rounded down, toward the best): near the peak adjacent codes can differ by less than
   the comparator's dead band (reviews T1, C4).
6. **DONE.** DONE rises at most 148 TCLK edges after RST_N's release (2.96 us at 50 MHz). On transistors it rose
   1.67 to 2.95 us after the release (run C12, done_us). Allow 4 us.
7. **Read and store.** With DONE high, lower ENCAL. CODE and DONE freeze, and the detector, sample and
   comparator turn off. Read CODE[2:0] and store it.
8. **In use.** Apply the stored code on TC[2:0] with ENCAL low, and pulse RST_N low after power-up. CODE = TC
   from then on, with no tone needed.

**A failed trim.** If DONE is still low 4 us after RST_N's release, no comparison was decided. The cause is a
missing tone, or one far too weak for the comparator's dead band (4.0 to 7.6 mV with nominal devices, review S7). CODE is then TC, so
the part keeps its stored code. Check the tone and repeat from step 3. The transistor run with no tone at tt
ended on TC = 5 with DONE low (rows s7_no_tone_code and s7_no_tone_done, run C12).

A part whose random comparator offset happens to cancel the designed one can still decide on the sample's
pedestal with no tone. It then ends on code 0 with DONE high. By the normal estimate from run C12's offsets, this is about 13% of parts at
ss_cold (4 of its 30 seeds) and under 0.5% at the other corners. It is listed as s7_dead_band. Production should therefore check the tone's
presence independently.

## Open items

Items that stand open are on signoff/pending, each with its reason and figure:
- The project's row rs_prime: R'S at the best code is 42.9 ohm at ff_cold, over the row's 40 ohm (43.16 ohm in
  run C16).
- The low-power mode's input match with RFIN's capacitance 40 fF off its value: S11 -7.25 to -7.77 dB at three
  corners, against -8 dB (no row; lp_rfin_tolerance).
- The strike record, incomplete (15 of its 24 runs stop in ngspice), and the substrate between the two grounds,
  in no netlist.
- Budgets of the plan: the gain ceiling of the plan's first table (and 20.26 dB at one crossing, over the
  extension's 19.5 dB), the held sample's drift per swap, the comparator's dead band, device voltages at -22 dBm,
  and the comparator's speed bench, whose input sits inside the designed offset.
- Two notes on the extraction tool.

Review R8's record (doc/records/r8.md, `make record-r8`, commit 436e8b3) ran the trim search on the mismatch sample
with the largest comparator offset of 120 (seed 6 at ss_hot, 0.588 of a step): it chose code 1, 0 dB from the
best code.

The crossings record (doc/crossings.md) holds the blocks' shortest benches at the corners where process, supply,
temperature and passives cross.
