# The search under supply ripple

Written by `make supply-ripple` (mk/searchrecords.mk): `python3 -m funl_meas.search_records ripple --record doc/records/supply_ripple.md --jobs 8`; not edited by hand. Started 2026-12-25 01:44 UTC, finished 2026-12-25 01:53 UTC, at commit 460e97158999e02b1300cbe6bf7389d4e42564cc with uncommitted changes in tracked files.

The search's tolerance of supply ripple (design review of the landed macro, T7): the trim bench with 20 mV peak of sine ripple on VDD (at the board side of VDD's bondwire), at 0.3 and 1 MHz, each at 4 phases (0, 90, 180, 270 degrees at RST_N's release), the -30 dBm tone and nominal devices, at ss_hot and ff_cold: `signoff sim benches/records/records.toml trim_options --corner C --at ripple_mv=20 --at ripple_hz=F --at ripple_deg=D --at tone_dbm=-30`. The ripple runs from the start of each search transient to its end, and is on during both searches: the corner's own and the search at 27 C and 1.8 V with the corner's process whose code is applied at the corner (the trim bench's stored-code run, with ENCAL low, has no ripple). The review saw the failure near 1 MHz; 0.3 MHz is a slower ripple whose period (3.3 us) is longer than the search (about 1.4 us), so the phase picks the slope it sees.

16 cases, 8 at once; one case took 4.4 to 4.7 minutes.

The stored loss is the trim bench's s21_loss_db: S21 at 1.2276 GHz at the best of the eight codes (the bench's .ac) less S21 at the stored code, the worse of the corner's own search and, off tt, of the code found at 27 C and 1.8 V with the corner's process applied at the corner (the two losses in that order under "loss of each"). Aim: 0.5 dB or less. Done is RST_N's release to DONE in the corner's own search; the tone gain is that search's, against the tone's own level.

| corner | devices | tone (dBm) | ripple on VDD | code (search at the corner) | code (search at 27 C, 1.8 V) | best code | loss of each (dB) | stored loss (dB) | done (us) | tone gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | nominal | -30 | 20 mV, 0.3 MHz, 0 deg | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.670 | 15.21 |
| ss_hot | nominal | -30 | 20 mV, 0.3 MHz, 90 deg | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.670 | 15.22 |
| ss_hot | nominal | -30 | 20 mV, 0.3 MHz, 180 deg | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.670 | 15.20 |
| ss_hot | nominal | -30 | 20 mV, 0.3 MHz, 270 deg | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.670 | 15.18 |
| ss_hot | nominal | -30 | 20 mV, 1 MHz, 0 deg | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.670 | 15.20 |
| ss_hot | nominal | -30 | 20 mV, 1 MHz, 90 deg | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.670 | 15.18 |
| ss_hot | nominal | -30 | 20 mV, 1 MHz, 180 deg | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.670 | 15.20 |
| ss_hot | nominal | -30 | 20 mV, 1 MHz, 270 deg | 1 | 1 | 1 | 0.000 / 0.000 | **0.000** met | 1.670 | 15.22 |
| ff_cold | nominal | -30 | 20 mV, 0.3 MHz, 0 deg | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 19.43 |
| ff_cold | nominal | -30 | 20 mV, 0.3 MHz, 90 deg | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 19.44 |
| ff_cold | nominal | -30 | 20 mV, 0.3 MHz, 180 deg | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 19.43 |
| ff_cold | nominal | -30 | 20 mV, 0.3 MHz, 270 deg | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 19.42 |
| ff_cold | nominal | -30 | 20 mV, 1 MHz, 0 deg | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 19.43 |
| ff_cold | nominal | -30 | 20 mV, 1 MHz, 90 deg | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 19.42 |
| ff_cold | nominal | -30 | 20 mV, 1 MHz, 180 deg | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 19.43 |
| ff_cold | nominal | -30 | 20 mV, 1 MHz, 270 deg | 6 | 6 | 6 | 0.000 / 0.000 | **0.000** met | 2.950 | 19.44 |

Summary: met: every one of the 16 cases within the 0.5 dB aim; the worst stored loss is 0.000 dB (ss_hot_-30dBm_0.3MHz_0deg).
- ss_hot, 0.3 MHz, 4 phases: worst of 4 0.000 dB (ss_hot_-30dBm_0.3MHz_0deg), met
- ss_hot, 1 MHz, 4 phases: worst of 4 0.000 dB (ss_hot_-30dBm_1MHz_0deg), met
- ff_cold, 0.3 MHz, 4 phases: worst of 4 0.000 dB (ff_cold_-30dBm_0.3MHz_0deg), met
- ff_cold, 1 MHz, 4 phases: worst of 4 0.000 dB (ff_cold_-30dBm_1MHz_0deg), met
