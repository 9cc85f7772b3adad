# Funl review table

The findings R1-R12 of the design review of the architecture plan (Funl design review, findings table), and
for each the bench, row or test that shows it in this project, and its state. "Met" and the figures name the
run that gave them; "pending" rows stand in signoff/pending with their reason.

| id | finding | fix in this design | shown by | state |
|---|---|---|---|---|
| R1 | drain swing against gain and P1dB | Ld 2 nH (Q 12); C1/C2 put the 50 ohm load at D at about 580 ohm (loaded Q about 9); VCAS = VGS2 + 0.45 V | p1db row (model: not built); s21 row | fixed in the circuit; p1db row pending (model not built). A scratch transient (not committed) gave 0.34 dB of compression at -22 dBm at ss_cold and 0.22 dB at ff_cold, drain swing 0.55 and 0.62 V peak |
| R2 | VDD decoupling inside the tank | funl_core: CDEC 300 pF at Ld's return and a damping branch (2 ohm + 151 pF) across the bond resonance; the 1 nH VDD bond is in every bench | stability row (sp.mu_min, all codes, 0.1-6 GHz, four corners); function rows | met (run C1, below): mu_min 1.0001 at every corner, least at the sweep's ends where the output is nearly lossless (mu = 1/\|S22\| for a near-unilateral stage; \|S22\| = 0.9999 at 6 GHz), mu at f0 1.05 to 1.47 (ss_hot, codes 7 and 0; read from the sp bench's files of a full probe run on commit 881804d, whose RF path is C1's); function rows met at every corner |
| R3 | detector overdriven from the drain | funl_det takes its input from RFOUT through Cc | detcomp (DETI level and step, four corners); search row | met (run C1): the search ends on the best code at every corner (s21_loss_db 0) |
| R4 | detector step falls with gain and heat | detector sized for the ss_hot step | detector_step row (30 samples, four corners) | met (run C1): mean +/- 3 sigma of offset_steps within -0.31 .. 0.34 steps over the four corners |
| R5 | comparator offset budget | funl_cmp input pair W*L >= 8 um2 | detector_step row | met (run C1), as R4 |
| R6 | sample tracking and the DET pin | followers in funl_det drive DETI and DET apart; 16 TCLK cycles a code (rtl/funl_trim.sv) | trim bench with 2 pF on DET; search row | met (run C1): loss 0 dB at every corner |
| R7 | switches off at ss_cold | funl_sh switches sized for the DETI range at ss_cold | trim bench at ss_cold; search row | met (run C1): ss_cold chose code 1, the best, loss 0 dB |
| R8 | tie rule | every code compared with the held best; sampled only on a decided better; end on a decided worse or after code 7 | Icarus tests/rtl/tb_search.sv (307 cases: peak at each code and half-code, loaded Q 8 and 10, tone -31/-30/-29 dBm, offset -1/0/+1 step; worst loss 0.900 dB); the recorded trim run on the worst detcomp seed is not built | logic tests pass (make test-rtl); recorded run pending |
| R9 | S11 bounds; R'S at ss_hot | Ls 0.72 nH, gate-source capacitor an inverted nfet that tracks Cox; M1 96 um | s11 row (worst over codes and the band, four corners) | met: s11 row in run C1; R'S at f0 from scratch sp runs of the same RF path with the detector stubbed: 37 ohm (tt), 32 (ss_hot), 37 (ss_cold), 45 (ff_cold, above the review's 36 ohm budget; S11 there is better, not worse) |
| R10 | model P1dB never compared with transistors | | make target recording a -22 dBm transient at ss_cold and ff_cold against the model | not built (model): pending |
| R11 | ENCAL, reset and power-up | RST_N clears an active flag asynchronously; CODE = TC combinationally while it is 0; ENCAL low after DONE freezes CODE and DONE | Icarus tb_reset (TCLK stopped), tb_encal, tb_encal_reset; the trim bench measures with ENCAL low and fails if CODE moves | logic tests pass (make test-rtl); the trim bench held CODE after ENCAL fell at every corner (run C1) |
| R12 | bank range | 3 x 0.45 pF units, 120 um switch a unit; tt centre between codes 3 and 4 | sp: S21 per code at ss_hot and ff_cold, the best code never at an end | met (run C1): best code 1 (ss_hot, ss_cold), 3 (tt), 6 (ff_cold) |

Run C1: `bash .ci/run` (make test, then `signoff run signoff/funl.toml`) on a clean clone of commit 121f414
(2026-12-23, schematic with estimated wire loads, four corners, 30 mismatch samples a corner for detector_step):
SIGNOFF OPEN, every row that has a bench met, the others on signoff/pending.
