# Funl crossings record

Written by `make crossings` (mk/crossings.mk: benches/crossings/gen.py, then benches/crossings/run.py);
do not edit by hand. Outside CI. Each block's shortest bench once at each crossing corner that the
specification's ranges allow, besides the locked corners, and the short ones again at the locked corners
as the reference they move from. Every figure and every row's verdict below is what
`signoff sim build/crossings/crossings.toml BENCH --corner C` printed, copied as it stands; the rows are
the locked ones (signoff/funl.limits.toml), funl.toml's own that have no `at`, and the crossings' own
rows named x_* (benches/crossings/crossings.toml). All from the schematic (xschem leaves, hand-SPICE top,
estimated wire loads, lumped coils), as signoff's lines say.

Run: 2026-12-24 03:29 to 03:39 UTC, commit 4e11d3e with uncommitted changes to tracked files.

Coils: every run includes a scaled copy of spice/funl_analog.spice (build/crossings/root/spice/), in
which Ld's and Ls's loss resistors are multiplied by coil_k: each crossing corner sets it with its res
corner (1.18 at res high, 0.82 at res low: the thick metal's +/-18% sheet spread); the reference runs
at the locked corners set coil_k = 1 (signoff sim --at). The product is unchanged.

det_levels and sh_track: the stand-in tone's peak (amp) is 10 mV x the best |S21| of the sp run at the
same corner, as the decks' heads take it at the locked corners.

## Corners

| corner | process | vdd (V) | temp (C) | res, cap | coil_k | benches |
|---|---|---|---|---|---|---|
| x_ff_hot_lv | ff | 1.62 | 105 | low, low | 0.82 | sp, power, kick, trim, det_levels, sh_track, cmp_speed |
| x_ss_cold_hv | ss | 1.98 | -40 | high, high | 1.18 | sp, power, kick, trim, det_levels, sh_track, cmp_speed |
| x_ss_hot_rclow | ss | 1.62 | 105 | low, low | 0.82 | sp, power, kick, trim, det_levels, sh_track, cmp_speed |
| x_ff_cold_rchigh | ff | 1.98 | -40 | high, high | 1.18 | sp, power, kick, trim, det_levels, sh_track, cmp_speed |
| x_ss_hot_coil | ss | 1.62 | 105 | high, high | 1.18 | sp, power, kick, trim |
| x_ss_cold_coil | ss | 1.62 | -40 | high, high | 1.18 | sp, power, kick |
| x_ff_cold_coil | ff | 1.98 | -40 | low, low | 0.82 | sp, power, kick |
| tt (locked: reference) | tt | 1.8 | 27 | -, - | 1 | sp, power, kick, det_levels, sh_track, cmp_speed |
| ss_hot (locked: reference) | ss | 1.62 | 105 | high, high | 1 | sp, power, kick, det_levels, sh_track, cmp_speed |
| ss_cold (locked: reference) | ss | 1.62 | -40 | high, high | 1 | sp, power, kick, det_levels, sh_track, cmp_speed |
| ff_cold (locked: reference) | ff | 1.98 | -40 | low, low | 1 | sp, power, kick, det_levels, sh_track, cmp_speed |

## Where a block stops working or misses a row

- x_ff_hot_lv power: not run
- x_ff_hot_lv kick: not run
- x_ff_hot_lv trim: not run
- x_ff_hot_lv det_levels: not run
- x_ff_hot_lv sh_track: not run
- x_ff_hot_lv cmp_speed: not run
- x_ss_cold_hv power: not run
- x_ss_cold_hv kick: not run
- x_ss_cold_hv trim: not run
- x_ss_cold_hv det_levels: not run
- x_ss_cold_hv sh_track: not run
- x_ss_cold_hv cmp_speed: not run
- x_ss_hot_rclow power: not run
- x_ss_hot_rclow kick: not run
- x_ss_hot_rclow trim: not run
- x_ss_hot_rclow det_levels: not run
- x_ss_hot_rclow sh_track: not run
- x_ss_hot_rclow cmp_speed: not run
- x_ff_cold_rchigh power: not run
- x_ff_cold_rchigh kick: not run
- x_ff_cold_rchigh trim: not run
- x_ff_cold_rchigh det_levels: not run
- x_ff_cold_rchigh sh_track: not run
- x_ff_cold_rchigh cmp_speed: not run
- x_ss_hot_coil power: not run
- x_ss_hot_coil kick: not run
- x_ss_hot_coil trim: not run
- x_ss_cold_coil power: not run
- x_ss_cold_coil kick: not run
- x_ff_cold_coil power: not run
- x_ff_cold_coil kick: not run
- tt power: not run
- tt kick: not run
- tt det_levels: not run
- tt sh_track: not run
- tt cmp_speed: not run
- ss_hot power: not run
- ss_hot kick: not run
- ss_hot det_levels: not run
- ss_hot sh_track: not run
- ss_hot cmp_speed: not run
- ss_cold power: not run
- ss_cold kick: not run
- ss_cold det_levels: not run
- ss_cold sh_track: not run
- ss_cold cmp_speed: not run
- ff_cold power: not run
- ff_cold kick: not run
- ff_cold det_levels: not run
- ff_cold sh_track: not run
- ff_cold cmp_speed: not run
- x_ff_hot_lv sp: row stability, missed on the schematic: 0.970706 (at least 1)
- x_ss_cold_hv sp: row stability, missed on the schematic: 0.958773 (at least 1)
- x_ss_hot_rclow sp: row stability, missed on the schematic: 0.960215 (at least 1)
- x_ff_cold_rchigh sp: row stability, missed on the schematic: 0.968947 (at least 1)
- x_ss_hot_coil sp: row stability, missed on the schematic: 0.956757 (at least 1)
- x_ss_cold_coil sp: row stability, missed on the schematic: 0.959322 (at least 1)
- x_ff_cold_coil sp: row stability, missed on the schematic: 0.971083 (at least 1)
- tt sp: row stability, missed on the schematic: 0.96449 (at least 1)
- ss_hot sp: row stability, missed on the schematic: 0.956751 (at least 1)
- ss_cold sp: row stability, missed on the schematic: 0.959321 (at least 1)
- ff_cold sp: row stability, missed on the schematic: 0.971083 (at least 1)

## sp

RF path: S11 (row s11), mu (row stability), S21 at f0 per tank code.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| s11_max_db | -11.078 | -11.098 | -9.816 | -11.977 | -10.327 | -10.337 | -11.43 | -10.879 | -10.228 | -10.216 | -11.716 |
| mu_min | 0.97071 | 0.95877 | 0.96022 | 0.96895 | 0.95676 | 0.95932 | 0.97108 | 0.96449 | 0.95675 | 0.95932 | 0.97108 |
| mu_min_ghz | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| mu_min_code | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| s21_code0_db | 11.981 | 18.339 | 11.057 | 18.763 | 13.836 | 17.967 | 13.595 | 15.424 | 14.877 | 18.838 | 13.432 |
| s21_code1_db | 13.146 | 17.19 | 12.227 | 17.708 | 12.923 | 16.767 | 15.022 | 16.601 | 13.876 | 17.501 | 14.779 |
| s21_code2_db | 14.359 | 15.089 | 13.438 | 15.649 | 11.438 | 14.659 | 16.673 | 16.977 | 12.192 | 15.156 | 16.294 |
| s21_code3_db | 15.386 | 12.968 | 14.466 | 13.526 | 9.8452 | 12.553 | 18.325 | 16.225 | 10.425 | 12.891 | 17.738 |
| s21_code4_db | 15.962 | 10.92 | 15.033 | 11.464 | 8.1974 | 10.524 | 19.657 | 14.603 | 8.6425 | 10.761 | 18.81 |
| s21_code5_db | 15.815 | 9.2145 | 14.884 | 9.7462 | 6.7442 | 8.8308 | 19.762 | 12.873 | 7.0987 | 9.0095 | 18.829 |
| s21_code6_db | 14.927 | 7.6602 | 13.992 | 8.1818 | 5.3704 | 7.2863 | 18.515 | 11.147 | 5.6591 | 7.4262 | 17.738 |
| s21_code7_db | 13.649 | 6.302 | 12.714 | 6.8139 | 4.1393 | 5.9364 | 16.671 | 9.6032 | 4.3815 | 6.0506 | 16.105 |
| row s11 (at most -8) | met -11.0777 dB | met -11.0983 dB | met -9.81603 dB | met -11.9773 dB | met -10.3267 dB | met -10.3373 dB | met -11.4295 dB | met -10.879 dB | met -10.228 dB | met -10.2164 dB | met -11.7158 dB |
| row stability (at least 1) | **missed** 0.970706 | **missed** 0.958773 | **missed** 0.960215 | **missed** 0.968947 | **missed** 0.956757 | **missed** 0.959322 | **missed** 0.971083 | **missed** 0.96449 | **missed** 0.956751 | **missed** 0.959321 | **missed** 0.971083 |

## power

supply power (row power), VCAS and M1's VDS (headroom). The power row bounds tt alone in CI; signoff sim judges it at whatever corner it is asked for, so its verdicts at the other corners are for reading only.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|

Notes: x_ff_hot_lv: not run; x_ss_cold_hv: not run; x_ss_hot_rclow: not run; x_ff_cold_rchigh: not run; x_ss_hot_coil: not run; x_ss_cold_coil: not run; x_ff_cold_coil: not run; tt: not run; ss_hot: not run; ss_cold: not run; ff_cold: not run.

No figures at x_ff_hot_lv, x_ss_cold_hv, x_ss_hot_rclow, x_ff_cold_rchigh, x_ss_hot_coil, x_ss_cold_coil, x_ff_cold_coil, tt, ss_hot, ss_cold, ff_cold (logs in build/crossings/runs/CORNER/power.log).

## kick

ring-down after a 50 mV supply step (the project's row ring_down).

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|

Notes: x_ff_hot_lv: not run; x_ss_cold_hv: not run; x_ss_hot_rclow: not run; x_ff_cold_rchigh: not run; x_ss_hot_coil: not run; x_ss_cold_coil: not run; x_ff_cold_coil: not run; tt: not run; ss_hot: not run; ss_cold: not run; ff_cold: not run.

No figures at x_ff_hot_lv, x_ss_cold_hv, x_ss_hot_rclow, x_ff_cold_rchigh, x_ss_hot_coil, x_ss_cold_coil, x_ff_cold_coil, tt, ss_hot, ss_cold, ff_cold (logs in build/crossings/runs/CORNER/kick.log).

## trim

whole circuit, search on transistors and logic (rows s21, search, function). Row function_tt bounds tt alone in CI; signoff sim judges it at every corner it is asked for.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil |
|---|---|---|---|---|---|

Notes: x_ff_hot_lv: not run; x_ss_cold_hv: not run; x_ss_hot_rclow: not run; x_ff_cold_rchigh: not run; x_ss_hot_coil: not run.

No figures at x_ff_hot_lv, x_ss_cold_hv, x_ss_hot_rclow, x_ff_cold_rchigh, x_ss_hot_coil (logs in build/crossings/runs/CORNER/trim.log).

## det_levels

funl_det alone: DETI level, the 1 dB step that the detector_step row divides by, settling.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|

Notes: x_ff_hot_lv: not run; x_ss_cold_hv: not run; x_ss_hot_rclow: not run; x_ff_cold_rchigh: not run; tt: not run; ss_hot: not run; ss_cold: not run; ff_cold: not run.

No figures at x_ff_hot_lv, x_ss_cold_hv, x_ss_hot_rclow, x_ff_cold_rchigh, tt, ss_hot, ss_cold, ff_cold (logs in build/crossings/runs/CORNER/det_levels.log).

## sh_track

funl_sh on funl_det: tracking, hold step, droop, crossbar sharing (no locked row: against det_levels' step_mv at the same corner, which the search row rests on).

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|

Notes: x_ff_hot_lv: not run; x_ss_cold_hv: not run; x_ss_hot_rclow: not run; x_ff_cold_rchigh: not run; tt: not run; ss_hot: not run; ss_cold: not run; ff_cold: not run.

No figures at x_ff_hot_lv, x_ss_cold_hv, x_ss_hot_rclow, x_ff_cold_rchigh, tt, ss_hot, ss_cold, ff_cold (logs in build/crossings/runs/CORNER/sh_track.log).

## cmp_speed

funl_cmp: decision time at 2 mV (crossings row, the bench's 2 ns bound).

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|

Notes: x_ff_hot_lv: not run; x_ss_cold_hv: not run; x_ss_hot_rclow: not run; x_ff_cold_rchigh: not run; tt: not run; ss_hot: not run; ss_cold: not run; ff_cold: not run.

No figures at x_ff_hot_lv, x_ss_cold_hv, x_ss_hot_rclow, x_ff_cold_rchigh, tt, ss_hot, ss_cold, ff_cold (logs in build/crossings/runs/CORNER/cmp_speed.log).
