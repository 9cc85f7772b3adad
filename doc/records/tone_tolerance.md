# The search over the tone's level and comparator offset

Written by `make tone-tolerance` (mk/searchrecords.mk): `python3 -m funl_meas.search_records tone --record doc/records/tone_tolerance.md --jobs 6 --samples 30`; not edited by hand. Started 2026-12-25 01:21 UTC, finished 2026-12-25 01:40 UTC, at commit f66070f5e88ad9ff5e5c89cb68439876b431fcac (clean tree).

The search's tolerance of the tone's level (design review of the landed macro, T1, and of the plan's extension, C4): the trim bench (funl_meas.trim_bench, the whole macro on transistors with the drawn leaves extracted and the logic in d_cosim) with the tone at -32 and -28 dBm available, 2 dB either side of the -30 dBm of the trim procedure, in every transient of the bench (the search, the search at 27 C and 1.8 V off tt, the stored-code run). The detector's step falls in proportion to the tone's power, so -32 dBm shrinks the step against the comparator's dead band and offset; -28 dBm raises the detector's level.

Cases: the four locked corners with nominal devices (`signoff sim benches/records/records.toml trim_options --corner C --at tone_dbm=P`), and at ss_hot and ff_cold, where the review found the step least against the offset and the search one code short, the detcomp mismatch seeds of the largest and of the least offset_steps, chosen as record R8 chooses its seed (the trim bench then runs with that sample's own header, seed and cells; the order of instances fixes the draws, so its comparator has the same mismatch as in detcomp; no figure of the trim run checks it).

detcomp's samples (signoff's fixed seeds) and the seeds chosen:

| corner | samples | least offset_steps | largest offset_steps | detector step, largest's sample (mV/dB at -30 dBm) |
|---|---|---|---|---|
| ss_hot | 30 | 0.1396 (seed 1) | 0.508 (seed 7) | 21.97 |
| ff_cold | 30 | 0.03461 (seed 1) | 0.1413 (seed 7) | 76.9 |

16 cases, 6 at once; one case took 2.3 to 4.3 minutes.

The stored loss is the trim bench's s21_loss_db: S21 at 1.2276 GHz at the best of the eight codes (the bench's .ac) less S21 at the stored code, the worse of the corner's own search and, off tt, of the code found at 27 C and 1.8 V with the corner's process applied at the corner (the two losses in that order under "loss of each"). Aim: 0.5 dB or less. Done is RST_N's release to DONE in the corner's own search; the tone gain is that search's, against the tone's own level.

| corner | devices | tone (dBm) | ripple on VDD | code (search at the corner) | code (search at 27 C, 1.8 V) | best code | loss of each (dB) | stored loss (dB) | done (us) | tone gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | nominal | -32 | none | 3 | - | 3 | 0.000 / 0.000 | **0.000** met | 2.310 | 17.30 |
| tt | nominal | -28 | none | 3 | - | 3 | 0.000 / 0.000 | **0.000** met | 2.310 | 17.25 |
| ss_hot | nominal | -32 | none | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.670 | 15.22 |
| ss_hot | nominal | -28 | none | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.350 | 15.17 |
| ss_cold | nominal | -32 | none | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.350 | 19.18 |
| ss_cold | nominal | -28 | none | 2 | 1 | 1 | 0.134 / 0.000 | **0.134** met | 1.670 | 18.79 |
| ff_cold | nominal | -32 | none | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 19.45 |
| ff_cold | nominal | -28 | none | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 19.39 |
| ss_hot | seed 7 (+0.508 steps) | -32 | none | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.350 | 15.31 |
| ss_hot | seed 7 (+0.508 steps) | -28 | none | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.350 | 15.26 |
| ss_hot | seed 1 (+0.14 steps) | -32 | none | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.350 | 15.11 |
| ss_hot | seed 1 (+0.14 steps) | -28 | none | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.350 | 15.05 |
| ff_cold | seed 7 (+0.141 steps) | -32 | none | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 20.27 |
| ff_cold | seed 7 (+0.141 steps) | -28 | none | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 20.22 |
| ff_cold | seed 1 (+0.0346 steps) | -32 | none | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 20.02 |
| ff_cold | seed 1 (+0.0346 steps) | -28 | none | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 19.96 |

Summary: met: every one of the 16 cases within the 0.5 dB aim; the worst stored loss is 0.134 dB (ss_cold_-28dBm).
- -32 dBm, nominal devices: worst of 4 0.000 dB (tt_-32dBm), met
- -28 dBm, nominal devices: worst of 4 0.134 dB (ss_cold_-28dBm), met
- -32 dBm, detcomp seeds: worst of 4 0.000 dB (ss_hot_-32dBm_seed7), met
- -28 dBm, detcomp seeds: worst of 4 0.000 dB (ss_hot_-28dBm_seed7), met
