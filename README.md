# Funl: a trimmed 1.2276 GHz (GPS L2) LNA hard macro on SKY130

Funl is a low-noise amplifier for the GPS L2 band (1.2276 GHz) as a hard macro on SkyWater's SKY130 (sky130A,
1.8 V devices), with a production trim of its output tank. It gives at least 12 dB of transducer gain at
4.5 dB noise figure or better from 1.62 to 1.98 V and -40 to 105 C (the specification's rows), from an
inductively degenerated cascode whose input match is deliberately imperfect: the pad and ESD capacitance
transform the 50 ohm antenna through the off-chip gate coil, and the real part is placed near 35 ohm, above
the non-quasi-static floor, which buys gain while S11 stays near -12 dB (after Leroux, Janssens and Steyaert,
"A 0.8-dB NF ESD-protected 9-mW CMOS LNA operating at 1.23 GHz", IEEE JSSC 2002). The drain tank's loaded Q of
about 9 is usable because a 3-bit MIM bank recentres it: a square-law detector, a sample of the previous code's
level and a StrongARM comparator let a small SystemVerilog search pick the code against a -30 dBm tone.

## Block diagram

```
 board (in the benches)                                 | macro funl
 50 ohm src - 100 pF - 33 nH (Q30) - 1 nH bond (Q30) ---+- RFIN -+- funl_esd: GGNMOS + gate-tied PMOS clamps, pad
 VDD 1.8 V - 1 nH bond (Q30) ---------------------------+- VDD   +- RB 10 kohm - VG <- funl_bias (IREF, BT[3:0], EN)
 IREF 100 uA (|| 1 Mohm) -------------------------------+- IREF  +- M1 (gate)        VCAS, VBD ->
                                                        |  funl_core: M1 96 um / L 0.15 with Ls 0.72 nH (Q12), M2 cascode,
                                                        |  Ld 2 nH (Q12) from VDD, 300 pF damped decoupling, C1/C2 divider
                                                        |  funl_bank B[2:0]: 1, 2, 4 x 0.45 pF MIM with nfet switches on D
 50 ohm load -------------------------------------------+- RFOUT - Cc - funl_det (square law, RC, two followers) -+- DET
                                                        |               DETI -+- funl_sh (switch, 1 pF hold) - SMP
                                                        |                     +- funl_cmp: crossbar (SWAP), StrongARM, SR - CMP
 TCLK 50 MHz, RST_N, ENCAL, TC[2:0] --------------------+- funl_trim (rtl/funl_trim.sv): CMP -> CODE[2:0] (= B), DONE,
                                                        |  SAMPLE, SWAP, STROBE, through sky130_fd_sc_hd buffers
```

Pins: VDD VSS RFIN RFOUT DET IREF TCLK RST_N EN ENCAL BT[3:0] TC[2:0] CODE[2:0] DONE.

## Results

Every figure below is from run **C1**: `bash .ci/run` (so `make test`, then `signoff run signoff/funl.toml`) on
a clean clone of commit 121f414, 2026-12-23, with an empty HOME, on an 8-core machine (2074 s). All come from the
**schematic** (xschem leaves and the hand-SPICE top, junction areas, estimated wire loads, lumped coils); none yet
from an extracted layout or the model. Verdict: **SIGNOFF OPEN**, not signed off: every row that has a bench is
met at every corner, and the rest stand on signoff/pending.

| row | limit | tt | ss_hot | ss_cold | ff_cold | from |
|---|---|---|---|---|---|---|
| S21 at 1.2276 GHz at the code the search chose | >= 12 dB | 15.64 | 14.52 | 16.33 | 16.51 | schematic, C1 |
| noise figure at the best code (290 K source) | <= 4.5 dB | 1.59 | 1.94 | 1.25 | 1.33 | schematic, C1 |
| worst S11, 1.21-1.25 GHz, all eight codes | <= -8 dB | -13.89 | -10.81 | -12.81 | -17.25 | schematic, C1 |
| S21 below the best of the eight codes after the search | <= 1 dB | 0.00 | 0.00 | 0.00 | 0.00 | schematic, C1 |
| comparator offset over the 1 dB detector step: the larger of \|mean +/- 3 sigma\| (30 samples) | within +/- 1 step | 0.20 | 0.34 | 0.13 | 0.14 | schematic, C1 |
| whole circuit: tone gain after the search, ENCAL low | >= 12 dB | 15.69 | 14.50 | 16.33 | 16.51 | schematic, C1 |
| least mu, 0.1-6 GHz, all codes | >= 1 | 1.00008 | 1.00007 | 1.00007 | 1.00009 | schematic, C1 |
| supply power, every block on (tt only) | <= 17 mW | 11.75 | - | - | - | schematic, C1 |
| stretch: noise figure at tt | <= 3.0 dB | 1.59 | - | - | - | schematic, C1 |

Corners (locked): tt 1.8 V 27 C; ss_hot 1.62 V 105 C, res/cap high; ss_cold 1.62 V -40 C, high; ff_cold 1.98 V
-40 C, low. The search chose code 3 at tt, 1 at ss_hot and ss_cold, 6 at ff_cold, the best of the eight each time;
DONE rose 1.35 to 2.95 us after RST_N's release. The planted fault (Ls typed as 7.2 nH) was caught by the s11 row
at all four corners (-5.2 to -3.6 dB).

Not measured yet (on signoff/pending): input 1-dB compression and IIP3 and the model's S21 agreement (the model is
not built), the logic's Verilator bench around the model, the OpenROAD flow of the trim logic, the drawn core.
A scratch transient at -22 dBm (not a committed bench) showed 0.34 dB of gain compression at ss_cold and 0.22 dB
at ff_cold; that is no substitute for the p1db row.

The project's own tests in the same run: 465 Icarus cases of the trim logic, 0 failed; the logic synthesises to
97 sky130_fd_sc_hd cells (at most 200); the d_cosim smoke test passed; 75 tests of the measurement code passed.

## Use

- `make demo`: builds everything and runs the whole circuit at tt: the trim bench (the search on transistors,
  with the logic in ngspice's d_cosim through Verilator), then the noise figure and the supply power; each prints
  its figures.
- `make test`: what CI runs (.ci/run): builds from source (xschem netlists, the d_cosim library), runs the
  project's own tests (measurement code, the logic's Icarus tests, synthesis count, d_cosim smoke test), then
  `signoff run` on each configuration in signoff/, and prints signoff/pending.

The project needs `signoff`, the project's sign-off tool (`signoff help`), besides ngspice 45, xschem, Verilator,
Icarus Verilog, Yosys and the sky130A kit under $PDK_ROOT. signoff's last line is its verdict: only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, the list of what is not
met or not built yet, with its reason.

## Layout of the project

| path | what |
|---|---|
| xschem/ | the analog leaves: funl_esd, funl_core, funl_bank, funl_bias, funl_det, funl_sh, funl_cmp |
| spice/funl_analog.spice | the analog top (hand SPICE): leaves, Ld, Ls, RB, kit buffers, estimated wire loads |
| rtl/ | the trim search (funl_trim.sv) and its d_cosim wrapper |
| benches/ | the plain ngspice decks (sp, nf, power, detcomp) and the trim bench's templates |
| funl_meas/ | the project's measurement code: S-parameters and mu, noise figure, tone gain, the trim driver |
| signoff/ | funl.toml (the configuration), funl.limits.toml (the locked limits, a copy), pending |
| tests/ | the project's tests and the planted fault (tests/faults) |
| docs/ | design notes (each failure, cause and fix), the review table |
