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

RESULTS_TABLE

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
