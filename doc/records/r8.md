# Record R8: the trim bench on the detcomp sample of largest |offset_steps|

Written by `make record-r8 (python3 -m funl_meas.trim_bench --record-r8 doc/records/r8.md --samples 30 --corners tt,ss_hot,ss_cold,ff_cold --jobs 8)`; not edited by hand. Started 2026-12-24 17:39 UTC, at commit 436e8b328049d6798d5ac2f06f49d1e7c3166f99.

Review R8 (the tie rule) is shown by the trim search on the mismatch sample whose comparator offset is the largest against the detector step. detcomp's samples come from `signoff sim signoff/funl.toml detcomp --corner C --samples 30` (signoff's fixed seeds); detcomp measures the macro's own sample and comparator in place. The trim bench (funl_meas.trim_bench) then runs with that sample's own header (its process, res/cap, seed and mismatch switch) and cells; both decks instantiate the macro first, so the seed gives the trim run's comparator the same mismatch draw (the order of instances is what fixes the draws; no figure of the trim run checks it).

| corner | samples | least offset_steps | largest | seed of the largest in magnitude | signoff sim exit |
|---|---|---|---|---|---|
| tt | 30 | 0.1182 | 0.3218 | 6 | 0 |
| ss_hot | 30 | 0.1728 | 0.588 | 6 | 0 |
| ss_cold | 30 | -0.005467 | 0.118 | 6 | 0 |
| ff_cold | 30 | 0.05791 | 0.176 | 6 | 0 |

The chosen sample and its trim run (transistors, the drawn leaves as their merged extraction, the other leaves as schematics, with the logic in d_cosim):

| seed | corner | offset_steps | offset_mv | det_step_mv | code | s21_db | s21_loss_db |
|---|---|---|---|---|---|---|---|
| 6 | ss_hot | 0.588 | 10.91 | 18.55 | 1 | 14.75 | 0 |

Every figure of that trim run: code = 1, done_us = 1.35028, tone_gain_db = 14.726, tone_gain_stored_db = 14.7259, rfout_resid_dbc = -66.5588, code_nominal = 1, s21_search_db = 14.7514, loss_search_db = 0, s21_stored_db = 14.7514, loss_stored_db = 0, s21_db = 14.7514, s21_loss_db = 0.

Verdict: s21_loss_db 0 dB against the search row's 1 dB: met.

Finished 2026-12-24 17:54 UTC.
