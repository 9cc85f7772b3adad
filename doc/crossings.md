# Funl crossings record

Written by `make crossings` (mk/crossings.mk: benches/crossings/gen.py, then benches/crossings/run.py);
do not edit by hand. Outside CI. Each block's shortest bench once at each crossing corner that the
specification's ranges allow, besides the locked corners, and the short ones again at the locked corners
as the reference they move from. Every figure and every row's verdict below is what
`signoff sim build/crossings/crossings.toml BENCH --corner C` printed, copied as it stands; the rows are
the locked ones (signoff/funl.limits.toml), funl.toml's own that have no `at`, and the crossings' own
rows named x_* (benches/crossings/crossings.toml). Each leaf with a `layout` in signoff/funl.toml is
simulated as its extraction (capacitance only), the others as schematics, under the hand-SPICE top
with lumped coils; signoff's lines in build/crossings/runs/CORNER/BENCH.log name which.

Run: 2026-12-24 03:45 to 04:18 UTC, commit ca1f264 with uncommitted changes to tracked files.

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
| x_ss_hot_coil | ss | 1.62 | 105 | high, high | 1.18 | sp, power, kick |
| x_ss_cold_coil | ss | 1.62 | -40 | high, high | 1.18 | sp, power, kick |
| x_ff_cold_coil | ff | 1.98 | -40 | low, low | 0.82 | sp, power, kick |
| tt (locked: reference) | tt | 1.8 | 27 | -, - | 1 | sp, power, kick, det_levels, sh_track, cmp_speed |
| ss_hot (locked: reference) | ss | 1.62 | 105 | high, high | 1 | sp, power, kick, det_levels, sh_track, cmp_speed |
| ss_cold (locked: reference) | ss | 1.62 | -40 | high, high | 1 | sp, power, kick, det_levels, sh_track, cmp_speed |
| ff_cold (locked: reference) | ff | 1.98 | -40 | low, low | 1 | sp, power, kick, det_levels, sh_track, cmp_speed |

## Where a block stops working or misses a row

- x_ff_hot_lv trim: exit 1, no figures; see build/crossings/runs/x_ff_hot_lv/trim.log
- x_ss_cold_hv trim: exit 1, no figures; see build/crossings/runs/x_ss_cold_hv/trim.log
- x_ss_hot_rclow trim: exit 143, no figures; see build/crossings/runs/x_ss_hot_rclow/trim.log
- x_ff_cold_rchigh trim: exit 143, no figures; see build/crossings/runs/x_ff_cold_rchigh/trim.log

## sp

RF path: S11 (row s11), mu (row stability), S21 at f0 per tank code.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| s11_max_db | -18.585 | -17.431 | -16.139 | -14.994 | -16.83 | -16.027 | -16.624 | -18.386 | -16.374 | -15.511 | -16.656 |
| mu_min | 1.0034 | 1.0038 | 1.0034 | 1.0038 | 1.0051 | 1.0038 | 1.0026 | 1.0037 | 1.0046 | 1.0034 | 1.0029 |
| mu_min_ghz | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| mu_min_code | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| s21_code0_db | 10.06 | 16.917 | 9.206 | 17.222 | 13.348 | 16.67 | 11.374 | 12.987 | 14.146 | 17.232 | 11.282 |
| s21_code1_db | 11.002 | 17.989 | 10.147 | 18.35 | 13.65 | 17.681 | 12.437 | 14.329 | 14.654 | 18.509 | 12.311 |
| s21_code2_db | 12.058 | 17.626 | 11.196 | 18.069 | 13.132 | 17.252 | 13.688 | 15.652 | 14.156 | 18.105 | 13.506 |
| s21_code3_db | 13.139 | 15.977 | 12.273 | 16.448 | 11.983 | 15.592 | 15.066 | 16.53 | 12.863 | 16.234 | 14.798 |
| s21_code4_db | 14.25 | 13.772 | 13.37 | 14.234 | 10.425 | 13.405 | 16.695 | 16.485 | 11.112 | 13.836 | 16.275 |
| s21_code5_db | 15.148 | 11.771 | 14.27 | 12.215 | 8.8967 | 11.425 | 18.252 | 15.498 | 9.4334 | 11.727 | 17.615 |
| s21_code6_db | 15.621 | 9.9159 | 14.747 | 10.345 | 7.3836 | 9.5863 | 19.428 | 13.915 | 7.8059 | 9.8067 | 18.544 |
| s21_code7_db | 15.439 | 8.3013 | 14.584 | 8.716 | 6.0043 | 7.985 | 19.48 | 12.239 | 6.346 | 8.1545 | 18.515 |
| row s11 (at most -8) | met -18.5852 dB | met -17.431 dB | met -16.1385 dB | met -14.9944 dB | met -16.8297 dB | met -16.0274 dB | met -16.6243 dB | met -18.3863 dB | met -16.3743 dB | met -15.5106 dB | met -16.6557 dB |
| row stability (at least 1) | met 1.00337 | met 1.00377 | met 1.00337 | met 1.00377 | met 1.00511 | met 1.00376 | met 1.00262 | met 1.00366 | met 1.00459 | met 1.00344 | met 1.00287 |

## power

supply power (row power), VCAS and M1's VDS (headroom). The power row bounds tt alone in CI; signoff sim judges it at whatever corner it is asked for, so its verdicts at the other corners are for reading only.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pavg | 0.010459 | 0.013111 | 0.010414 | 0.013122 | 0.010803 | 0.0096967 | 0.012426 | 0.011826 | 0.010818 | 0.0097072 | 0.01241 |
| p_mw | 10.459 | 13.111 | 10.414 | 13.122 | 10.803 | 9.6967 | 12.426 | 11.826 | 10.818 | 9.7072 | 12.41 |
| vcas | 1.2284 | 1.4463 | 1.3285 | 1.3466 | 1.4264 | 1.4029 | 1.2438 | 1.3416 | 1.4264 | 1.4029 | 1.2438 |
| vds1 | 0.36457 | 0.45034 | 0.36742 | 0.45653 | 0.44433 | 0.4084 | 0.37183 | 0.41186 | 0.4444 | 0.40843 | 0.37179 |
| vgate | 0.8842 | 0.98694 | 0.95705 | 0.90852 | 0.95705 | 0.97685 | 0.90852 | 0.93322 | 0.95705 | 0.97685 | 0.90852 |
| vcas_v | 1.2285 | 1.4463 | 1.3285 | 1.3466 | 1.4264 | 1.4029 | 1.2438 | 1.3416 | 1.4264 | 1.4029 | 1.2438 |
| vds1_v | 0.36457 | 0.45034 | 0.36742 | 0.45653 | 0.44433 | 0.4084 | 0.37183 | 0.41186 | 0.4444 | 0.40843 | 0.37178 |
| vg_v | 0.8842 | 0.98694 | 0.95705 | 0.90852 | 0.95705 | 0.97685 | 0.90852 | 0.93322 | 0.95705 | 0.97685 | 0.90852 |
| row power (at most 17) | met 10.4593 mW | met 13.1106 mW | met 10.4138 mW | met 13.1218 mW | met 10.8026 mW | met 9.69672 mW | met 12.4261 mW | met 11.8258 mW | met 10.8184 mW | met 9.70717 mW | met 12.4099 mW |

## kick

ring-down after a 50 mV supply step (the project's row ring_down).

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| e_max | 0.0098591 | 0.0098023 | 0.0098831 | 0.0097879 | 0.0097174 | 0.0097979 | 0.0099388 | 0.0098465 | 0.0097228 | 0.0098011 | 0.0099347 |
| e_min | -0.0010429 | -0.00062364 | -0.0010425 | -0.00062116 | -0.00050735 | -0.00062698 | -0.0011729 | -0.00085134 | -0.0005167 | -0.00064905 | -0.001146 |
| l_max | -1.2268e-08 | -3.484e-08 | -2.2037e-08 | -3.7367e-08 | -6.7485e-08 | -5.9971e-08 | -1.9707e-08 | -3.4683e-08 | -5.7274e-08 | -5.271e-08 | -2.2875e-08 |
| l_min | -3.5118e-08 | -3.8386e-08 | -3.958e-08 | -3.8937e-08 | -8.1126e-08 | -6.3307e-08 | -2.0451e-08 | -3.6522e-08 | -7.0493e-08 | -5.6044e-08 | -2.3741e-08 |
| kick_pp_mv | 10.902 | 10.426 | 10.926 | 10.409 | 10.225 | 10.425 | 11.112 | 10.698 | 10.239 | 10.45 | 11.081 |
| late_pp_uv | 0.02285 | 0.003546 | 0.017543 | 0.0015702 | 0.013641 | 0.0033365 | 0.00074341 | 0.0018383 | 0.013218 | 0.0033343 | 0.00086633 |
| ring_decay_db | -113.57 | -129.37 | -115.89 | -136.43 | -117.5 | -129.9 | -143.49 | -135.3 | -117.78 | -129.92 | -142.14 |
| row ring_down (at most -40) | met -113.572 dB | met -129.367 dB | met -115.887 dB | met -136.429 dB | met -117.496 dB | met -129.896 dB | met -143.491 dB | met -135.298 dB | met -117.782 dB | met -129.922 dB | met -142.138 dB |

## trim

whole circuit, search on transistors and logic (rows s21, search, function). Row function_tt bounds tt alone in CI; signoff sim judges it at every corner it is asked for.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh |
|---|---|---|---|---|

Notes: x_ff_hot_lv: signoff: the command of bench trim exited with 1: trim_bench: header does not end with `.temp T` and `.param vdd=V` (ends '.param vdd=1.62', '.param coil_k=0.82'); see build/crossings/runs/x_ff_hot_lv/trim/spec/trim/x_ff_hot_lv/command.log; x_ss_cold_hv: signoff: the command of bench trim exited with 1: trim_bench: header does not end with `.temp T` and `.param vdd=V` (ends '.param vdd=1.98', '.param coil_k=1.18'); see build/crossings/runs/x_ss_cold_hv/trim/spec/trim/x_ss_cold_hv/command.log.

No figures at x_ff_hot_lv, x_ss_cold_hv, x_ss_hot_rclow, x_ff_cold_rchigh (logs in build/crossings/runs/CORNER/trim.log).

## det_levels

funl_det alone: DETI level, the 1 dB step that the detector_step row divides by, settling.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|
| d30 | 0.98472 | 1.315 | 1.2534 | 0.99981 | 1.2046 | 1.0145 | 0.99583 | 1.327 |
| d31 | 1.0014 | 1.3898 | 1.2663 | 1.0814 | 1.2395 | 1.0334 | 1.0717 | 1.3873 |
| det30 | 0.9674 | 1.3053 | 1.2462 | 0.98219 | 1.1918 | 1.0063 | 0.98493 | 1.3093 |
| idd | -3.8969e-05 | -3.9415e-05 | -3.8916e-05 | -3.9267e-05 | -3.9081e-05 | -3.9294e-05 | -3.6742e-05 | -3.9035e-05 |
| ioff | -5.0197e-06 | -5.1191e-06 | -5.0156e-06 | -5.1382e-06 | -5.0505e-06 | -5.1277e-06 | -5.1187e-06 | -5.0137e-06 |
| rip | 0.00091114 | 0.00080722 | 0.0007761 | 0.0008274 | 0.00081239 | 0.0003683 | 0.00080107 | 0.001953 |
| d120 | 1.0014 | 1.3886 | 1.2664 | 1.0799 | 1.2394 | 1.0331 | 1.0705 | 1.3873 |
| d160 | 1.0014 | 1.3896 | 1.2664 | 1.0811 | 1.2396 | 1.0334 | 1.0714 | 1.3873 |
| deti_v | 0.98472 | 1.315 | 1.2534 | 0.99981 | 1.2046 | 1.0145 | 0.99583 | 1.327 |
| det_v | 0.9674 | 1.3053 | 1.2462 | 0.98219 | 1.1918 | 1.0063 | 0.98493 | 1.3093 |
| step_mv | 16.644 | 74.842 | 12.91 | 81.585 | 34.978 | 18.94 | 75.852 | 60.281 |
| ripple_pp_mv | 0.91114 | 0.80722 | 0.7761 | 0.8274 | 0.81239 | 0.3683 | 0.80107 | 1.953 |
| err_120ns_mv | 0.027 | -1.219 | 0.018 | -1.539 | -0.145 | -0.322 | -1.213 | 0.039 |
| err_160ns_mv | 0.03 | -0.258 | 0.017 | -0.334 | 0.016 | -0.056 | -0.245 | 0.056 |
| idd_ua | 33.969 | 34.415 | 33.916 | 34.267 | 34.081 | 34.294 | 31.742 | 34.035 |
| idd_off_ua | 0.019707 | 0.1191 | 0.015571 | 0.13817 | 0.050546 | 0.12774 | 0.11874 | 0.013692 |

Notes: x_ff_hot_lv: amp = 60.4 mV (10 mV x best |S21| of sp here); x_ss_cold_hv: amp = 79.33 mV (10 mV x best |S21| of sp here); x_ss_hot_rclow: amp = 54.62 mV (10 mV x best |S21| of sp here); x_ff_cold_rchigh: amp = 82.7 mV (10 mV x best |S21| of sp here); tt: amp = 67.07 mV (10 mV x best |S21| of sp here); ss_hot: amp = 54.04 mV (10 mV x best |S21| of sp here); ss_cold: amp = 84.23 mV (10 mV x best |S21| of sp here); ff_cold: amp = 84.57 mV (10 mV x best |S21| of sp here).

## sh_track

funl_sh on funl_det: tracking, hold step, droop, crossbar sharing (no locked row: against det_levels' step_mv at the same corner, which the search row rests on).

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|
| da | 0.98475 | 1.3151 | 1.2534 | 0.99983 | 1.2046 | 1.0144 | 0.99568 | 1.327 |
| sa1 | 0.98475 | 1.3151 | 1.2534 | 0.99984 | 1.2046 | 1.0144 | 0.99569 | 1.327 |
| sh1 | 0.98425 | 1.3148 | 1.2529 | 0.99954 | 1.2042 | 1.014 | 0.99541 | 1.3268 |
| db | 1.002 | 1.3904 | 1.2666 | 1.0818 | 1.2401 | 1.0337 | 1.0719 | 1.3875 |
| sb1 | 1.002 | 1.3904 | 1.2666 | 1.0818 | 1.2401 | 1.0336 | 1.0719 | 1.3875 |
| sh2 | 1.0015 | 1.3902 | 1.2661 | 1.0815 | 1.2397 | 1.0332 | 1.0716 | 1.3873 |
| sd2 | 1.0012 | 1.3892 | 1.2659 | 1.0807 | 1.2392 | 1.033 | 1.0709 | 1.3863 |
| sw2 | 0.99224 | 1.3516 | 1.2586 | 1.0422 | 1.2208 | 1.0247 | 1.0359 | 1.3504 |
| dc | 0.9847 | 1.3151 | 1.2533 | 0.9999 | 1.2045 | 1.0145 | 0.99571 | 1.327 |
| deti_v | 1.002 | 1.3904 | 1.2666 | 1.0818 | 1.2401 | 1.0337 | 1.0719 | 1.3875 |
| track_err_first_mv | 0.0024 | 0.003 | 0.002 | 0.0032 | 0.003 | 0.002 | 0.0068 | 0.005 |
| track_err_60ns_mv | 0.017 | 0.007 | 0.011 | 0.003 | 0.008 | -0.016 | -0.027 | 0.01 |
| hold_step_mv | -0.509 | -0.25 | -0.489 | -0.293 | -0.364 | -0.415 | -0.302 | -0.154 |
| droop_690_898ns_mv | -0.243 | -0.951 | -0.222 | -0.801 | -0.519 | -0.21 | -0.711 | -1.079 |
| smp_move_15_swaps_mv | -8.9931 | -37.638 | -7.259 | -38.519 | -18.406 | -8.356 | -34.95 | -35.862 |
| deti_minus_smp_mv | -16.53 | -74.133 | -12.562 | -80.842 | -34.667 | -18.555 | -75.162 | -59.272 |
| move_over_difference | 0.54406 | 0.50771 | 0.57785 | 0.47647 | 0.53094 | 0.45034 | 0.46499 | 0.60504 |

Notes: x_ff_hot_lv: amp = 60.4 mV (10 mV x best |S21| of sp here); x_ss_cold_hv: amp = 79.33 mV (10 mV x best |S21| of sp here); x_ss_hot_rclow: amp = 54.62 mV (10 mV x best |S21| of sp here); x_ff_cold_rchigh: amp = 82.7 mV (10 mV x best |S21| of sp here); tt: amp = 67.07 mV (10 mV x best |S21| of sp here); ss_hot: amp = 54.04 mV (10 mV x best |S21| of sp here); ss_cold: amp = 84.23 mV (10 mV x best |S21| of sp here); ff_cold: amp = 84.57 mV (10 mV x best |S21| of sp here).

## cmp_speed

funl_cmp: decision time at 2 mV (crossings row, the bench's 2 ns bound).

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|
| ts1 | 6.5214e-08 | 6.5219e-08 | 6.5261e-08 | 6.5184e-08 | 6.5215e-08 | 6.5261e-08 | 6.5269e-08 | 6.5184e-08 |
| tc1 | 6.6098e-08 | 6.5874e-08 | 6.6388e-08 | 6.5679e-08 | 6.5956e-08 | 6.6423e-08 | 6.6318e-08 | 6.5669e-08 |
| ts2 | 8.5213e-08 | 8.5219e-08 | 8.5261e-08 | 8.5184e-08 | 8.5215e-08 | 8.5261e-08 | 8.5269e-08 | 8.5184e-08 |
| tc2 | 8.6205e-08 | 8.5866e-08 | 8.6484e-08 | 8.5703e-08 | 8.6014e-08 | 8.6475e-08 | 8.6349e-08 | 8.5723e-08 |
| nr | 1.461e-07 | 1.4587e-07 | 1.4639e-07 | 1.4568e-07 | 1.4596e-07 | 1.4642e-07 | 1.4632e-07 | 1.4567e-07 |
| idd | -1.6413e-05 | -1.563e-05 | -1.5878e-05 | -1.574e-05 | -1.5688e-05 | -1.4258e-05 | -1.2737e-05 | -1.727e-05 |
| decision_rise_ns | 0.88489 | 0.65551 | 1.1269 | 0.4947 | 0.74152 | 1.1621 | 1.0497 | 0.48495 |
| decision_fall_ns | 0.99184 | 0.64664 | 1.2231 | 0.51908 | 0.79953 | 1.2138 | 1.0807 | 0.53841 |
| fourth_rise_ns | 1.461e-07 | 1.4587e-07 | 1.4639e-07 | 1.4568e-07 | 1.4596e-07 | 1.4642e-07 | 1.4632e-07 | 1.4567e-07 |
| idd_ua | 16.413 | 15.63 | 15.878 | 15.741 | 15.688 | 14.258 | 12.737 | 17.27 |
| row x_cmp_decision_rise (at most 2) | met 0.88489 ns | met 0.65551 ns | met 1.1269 ns | met 0.4947 ns | met 0.74152 ns | met 1.16211 ns | met 1.04974 ns | met 0.48495 ns |
| row x_cmp_decision_fall (at most 2) | met 0.99184 ns | met 0.64664 ns | met 1.22308 ns | met 0.51908 ns | met 0.79953 ns | met 1.21383 ns | met 1.08074 ns | met 0.53841 ns |
