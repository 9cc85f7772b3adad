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

Run: 2026-12-24 05:50 to 06:07 UTC, commit 9e48069.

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

- nowhere: every run gave its figures and every row that signoff printed was met

## sp

RF path: S11 (row s11), mu (row stability), S21 at f0 per tank code.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| s11_max_db | -18.64 | -17.261 | -16.2 | -15.116 | -16.961 | -15.947 | -16.74 | -18.337 | -16.504 | -15.441 | -16.738 |
| mu_min | 1.0034 | 1.0038 | 1.0034 | 1.0038 | 1.0051 | 1.0038 | 1.0026 | 1.0037 | 1.0046 | 1.0034 | 1.0029 |
| mu_min_ghz | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| mu_min_code | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| s21_code0_db | 9.9544 | 16.929 | 9.2086 | 17.108 | 13.328 | 16.683 | 11.261 | 12.947 | 14.124 | 17.244 | 11.169 |
| s21_code1_db | 10.896 | 17.988 | 10.148 | 18.236 | 13.626 | 17.68 | 12.323 | 14.285 | 14.627 | 18.504 | 12.197 |
| s21_code2_db | 11.951 | 17.627 | 11.195 | 17.962 | 13.113 | 17.253 | 13.573 | 15.605 | 14.134 | 18.102 | 13.392 |
| s21_code3_db | 13.031 | 15.986 | 12.269 | 16.345 | 11.97 | 15.603 | 14.951 | 16.479 | 12.848 | 16.243 | 14.683 |
| s21_code4_db | 14.148 | 13.798 | 13.374 | 14.139 | 10.427 | 13.436 | 16.584 | 16.449 | 11.114 | 13.866 | 16.165 |
| s21_code5_db | 15.048 | 11.8 | 14.272 | 12.118 | 8.901 | 11.459 | 18.145 | 15.462 | 9.4375 | 11.761 | 17.509 |
| s21_code6_db | 15.526 | 9.9477 | 14.752 | 10.248 | 7.3905 | 9.6236 | 19.329 | 13.883 | 7.8127 | 9.8439 | 18.445 |
| s21_code7_db | 15.347 | 8.3341 | 14.589 | 8.618 | 6.012 | 8.0234 | 19.387 | 12.208 | 6.3536 | 8.1928 | 18.42 |
| row s11 (at most -8) | met -18.64 dB | met -17.2605 dB | met -16.2 dB | met -15.116 dB | met -16.9611 dB | met -15.9473 dB | met -16.7403 dB | met -18.3366 dB | met -16.5037 dB | met -15.4406 dB | met -16.7377 dB |
| row stability (at least 1) | met 1.00337 | met 1.00377 | met 1.00337 | met 1.00377 | met 1.00511 | met 1.00376 | met 1.00262 | met 1.00366 | met 1.00459 | met 1.00344 | met 1.00287 |

## power

supply power (row power), VCAS and M1's VDS (headroom). The power row bounds tt alone in CI; signoff sim judges it at whatever corner it is asked for, so its verdicts at the other corners are for reading only.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pavg | 0.010166 | 0.013533 | 0.010678 | 0.012678 | 0.011075 | 0.010025 | 0.011998 | 0.011825 | 0.011092 | 0.010036 | 0.011983 |
| p_mw | 10.166 | 13.533 | 10.678 | 12.678 | 11.075 | 10.025 | 11.998 | 11.825 | 11.092 | 10.036 | 11.983 |
| vcas | 1.2284 | 1.4463 | 1.3285 | 1.3466 | 1.4264 | 1.4029 | 1.2438 | 1.3416 | 1.4264 | 1.4029 | 1.2438 |
| vds1 | 0.36426 | 0.45071 | 0.36777 | 0.45602 | 0.4446 | 0.40868 | 0.37123 | 0.41186 | 0.44467 | 0.40872 | 0.3712 |
| vgate | 0.8842 | 0.98694 | 0.95705 | 0.90852 | 0.95705 | 0.97685 | 0.90852 | 0.93322 | 0.95705 | 0.97685 | 0.90852 |
| vcas_v | 1.2284 | 1.4463 | 1.3285 | 1.3466 | 1.4264 | 1.4029 | 1.2438 | 1.3416 | 1.4264 | 1.4029 | 1.2438 |
| vds1_v | 0.36426 | 0.45071 | 0.36777 | 0.45602 | 0.4446 | 0.40868 | 0.37123 | 0.41186 | 0.44467 | 0.40872 | 0.3712 |
| vg_v | 0.8842 | 0.98694 | 0.95705 | 0.90852 | 0.95705 | 0.97685 | 0.90852 | 0.93322 | 0.95705 | 0.97685 | 0.90852 |
| row power (at most 17) | met 10.1659 mW | met 13.5329 mW | met 10.6776 mW | met 12.6779 mW | met 11.0754 mW | met 10.025 mW | met 11.998 mW | met 11.8252 mW | met 11.0918 mW | met 10.0356 mW | met 11.9829 mW |

## kick

ring-down after a 50 mV supply step (the project's row ring_down).

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| e_max | 0.0098594 | 0.0097998 | 0.0098777 | 0.0097875 | 0.009714 | 0.0097949 | 0.0099408 | 0.0098429 | 0.0097176 | 0.0097981 | 0.0099369 |
| e_min | -0.0010427 | -0.00062346 | -0.0010418 | -0.00062102 | -0.00050711 | -0.00062677 | -0.0011727 | -0.00085091 | -0.00051638 | -0.00064878 | -0.0011458 |
| l_max | 4.4768e-10 | -3.5396e-08 | -2.2599e-08 | -3.5484e-08 | -5.6267e-08 | -6.1006e-08 | -1.7662e-08 | -3.4681e-08 | -4.5903e-08 | -5.3624e-08 | -2.0771e-08 |
| l_min | -3.46e-08 | -4.1624e-08 | -4.0073e-08 | -3.8262e-08 | -8.2321e-08 | -6.6881e-08 | -2.0104e-08 | -3.6521e-08 | -7.1528e-08 | -5.9496e-08 | -2.3338e-08 |
| kick_pp_mv | 10.902 | 10.423 | 10.919 | 10.409 | 10.221 | 10.422 | 11.114 | 10.694 | 10.234 | 10.447 | 11.083 |
| late_pp_uv | 0.035047 | 0.0062277 | 0.017474 | 0.002778 | 0.026054 | 0.0058757 | 0.0024416 | 0.0018402 | 0.025625 | 0.0058722 | 0.0025665 |
| ring_decay_db | -109.86 | -124.47 | -115.92 | -131.47 | -111.87 | -124.98 | -133.16 | -135.28 | -112.03 | -125 | -132.71 |
| row ring_down (at most -40) | met -109.857 dB | met -124.473 dB | met -115.916 dB | met -131.473 dB | met -111.872 dB | met -124.978 dB | met -133.163 dB | met -135.285 dB | met -112.027 dB | met -125.004 dB | met -132.706 dB |

## trim

whole circuit, search on transistors and logic (rows s21, search, function). Row function_tt bounds tt alone in CI; signoff sim judges it at every corner it is asked for.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh |
|---|---|---|---|---|
| code | 6 | 1 | 6 | 1 |
| done_us | 2.9503 | 1.3503 | 2.9503 | 1.3503 |
| tone_gain_db | 15.491 | 18.013 | 14.719 | 18.267 |
| tone_gain_stored_db | 15.491 | 18.013 | 14.719 | 18.267 |
| rfout_resid_dbc | -66.57 | -66.472 | -66.484 | -66.5 |
| code_nominal | 6 | 1 | 6 | 1 |
| s21_search_db | 15.526 | 17.988 | 14.752 | 18.236 |
| loss_search_db | 0 | 0 | 0 | 0 |
| s21_stored_db | 15.526 | 17.988 | 14.752 | 18.236 |
| loss_stored_db | 0 | 0 | 0 | 0 |
| s21_db | 15.526 | 17.988 | 14.752 | 18.236 |
| s21_loss_db | 0 | 0 | 0 | 0 |
| row s21 (at least 12) | met 15.5263 dB | met 17.9884 dB | met 14.7523 dB | met 18.2361 dB |
| row search (at most 1) | met 0 dB | met 0 dB | met 0 dB | met 0 dB |
| row function_tt (at least 12) | met 15.4912 dB | met 18.0127 dB | met 14.719 dB | met 18.2665 dB |
| row function (at least 12) | met 15.4912 dB | met 18.0127 dB | met 14.719 dB | met 18.2665 dB |
| row rfout_residual (at most -40) | met -66.5702 dBc | met -66.4719 dBc | met -66.4844 dBc | met -66.5001 dBc |
| row function_stored (at least 12) | met 15.491 dB | met 18.0126 dB | met 14.719 dB | met 18.2665 dB |

## det_levels

funl_det alone: DETI level, the 1 dB step that the detector_step row divides by, settling.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|
| d30 | 0.98648 | 1.3151 | 1.2534 | 1.01 | 1.2066 | 1.0151 | 0.99625 | 1.3336 |
| d31 | 1.0027 | 1.3899 | 1.2663 | 1.0896 | 1.2411 | 1.0339 | 1.072 | 1.3925 |
| det30 | 0.96917 | 1.3054 | 1.2461 | 0.99242 | 1.1938 | 1.0069 | 0.98535 | 1.3159 |
| idd | -3.8961e-05 | -3.9414e-05 | -3.8917e-05 | -3.9231e-05 | -3.9072e-05 | -3.9292e-05 | -3.6741e-05 | -3.9003e-05 |
| ioff | -5.0196e-06 | -5.1191e-06 | -5.0156e-06 | -5.1372e-06 | -5.0505e-06 | -5.1277e-06 | -5.1187e-06 | -5.0136e-06 |
| rip | 0.00089988 | 0.00080711 | 0.00077759 | 0.00081649 | 0.00080635 | 0.0003677 | 0.00079887 | 0.001931 |
| d120 | 1.0028 | 1.3887 | 1.2663 | 1.0881 | 1.241 | 1.0336 | 1.0708 | 1.3926 |
| d160 | 1.0028 | 1.3897 | 1.2663 | 1.0893 | 1.2412 | 1.0338 | 1.0718 | 1.3926 |
| deti_v | 0.98648 | 1.3151 | 1.2534 | 1.01 | 1.2066 | 1.0151 | 0.99625 | 1.3336 |
| det_v | 0.96917 | 1.3054 | 1.2461 | 0.99242 | 1.1938 | 1.0069 | 0.98535 | 1.3159 |
| step_mv | 16.27 | 74.824 | 12.926 | 79.606 | 34.552 | 18.816 | 75.777 | 58.91 |
| ripple_pp_mv | 0.89988 | 0.80711 | 0.77759 | 0.81649 | 0.80635 | 0.3677 | 0.79887 | 1.931 |
| err_120ns_mv | 0.029 | -1.218 | 0.021 | -1.503 | -0.137 | -0.317 | -1.209 | 0.037 |
| err_160ns_mv | 0.031 | -0.258 | 0.016 | -0.328 | 0.021 | -0.055 | -0.244 | 0.054 |
| idd_ua | 33.961 | 34.414 | 33.916 | 34.23 | 34.072 | 34.292 | 31.741 | 34.003 |
| idd_off_ua | 0.019624 | 0.11909 | 0.015574 | 0.13725 | 0.05045 | 0.12767 | 0.1187 | 0.013613 |

Notes: x_ff_hot_lv: amp = 59.74 mV (10 mV x best |S21| of sp here); x_ss_cold_hv: amp = 79.32 mV (10 mV x best |S21| of sp here); x_ss_hot_rclow: amp = 54.65 mV (10 mV x best |S21| of sp here); x_ff_cold_rchigh: amp = 81.62 mV (10 mV x best |S21| of sp here); tt: amp = 66.67 mV (10 mV x best |S21| of sp here); ss_hot: amp = 53.87 mV (10 mV x best |S21| of sp here); ss_cold: amp = 84.18 mV (10 mV x best |S21| of sp here); ff_cold: amp = 83.61 mV (10 mV x best |S21| of sp here).

## sh_track

funl_sh on funl_det: tracking, hold step, droop, crossbar sharing (no locked row: against det_levels' step_mv at the same corner, which the search row rests on).

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|
| da | 0.98652 | 1.3151 | 1.2533 | 1.0101 | 1.2066 | 1.015 | 0.99611 | 1.3336 |
| sa1 | 0.98652 | 1.3151 | 1.2533 | 1.0101 | 1.2066 | 1.015 | 0.99611 | 1.3336 |
| sh1 | 0.98602 | 1.3149 | 1.2528 | 1.0098 | 1.2062 | 1.0146 | 0.99584 | 1.3334 |
| db | 1.0033 | 1.3905 | 1.2665 | 1.0901 | 1.2417 | 1.0341 | 1.0723 | 1.3927 |
| sb1 | 1.0034 | 1.3905 | 1.2666 | 1.0901 | 1.2417 | 1.0341 | 1.0722 | 1.3927 |
| sh2 | 1.0029 | 1.3902 | 1.2661 | 1.0898 | 1.2413 | 1.0337 | 1.0719 | 1.3926 |
| sd2 | 1.0026 | 1.3893 | 1.2658 | 1.089 | 1.2408 | 1.0335 | 1.0712 | 1.3915 |
| sw2 | 0.99391 | 1.3517 | 1.2586 | 1.0512 | 1.2226 | 1.0252 | 1.0363 | 1.3564 |
| dc | 0.98646 | 1.3152 | 1.2533 | 1.0101 | 1.2066 | 1.015 | 0.99615 | 1.3336 |
| deti_v | 1.0033 | 1.3905 | 1.2665 | 1.0901 | 1.2417 | 1.0341 | 1.0723 | 1.3927 |
| track_err_first_mv | 0.0023 | 0.004 | 0.002 | 0.004 | 0.002 | 0.001 | 0.0066 | 0.005 |
| track_err_60ns_mv | 0.017 | 0.007 | 0.011 | 0.003 | 0.008 | -0.015 | -0.027 | 0.009 |
| hold_step_mv | -0.508 | -0.25 | -0.489 | -0.289 | -0.363 | -0.415 | -0.301 | -0.147 |
| droop_690_898ns_mv | -0.239 | -0.95 | -0.222 | -0.799 | -0.514 | -0.209 | -0.711 | -1.064 |
| smp_move_15_swaps_mv | -8.7088 | -37.631 | -7.269 | -37.741 | -18.197 | -8.308 | -34.922 | -35.11 |
| deti_minus_smp_mv | -16.151 | -74.115 | -12.575 | -78.863 | -34.251 | -18.445 | -75.087 | -57.924 |
| move_over_difference | 0.53919 | 0.50774 | 0.57805 | 0.47856 | 0.53128 | 0.45042 | 0.46509 | 0.60614 |

Notes: x_ff_hot_lv: amp = 59.74 mV (10 mV x best |S21| of sp here); x_ss_cold_hv: amp = 79.32 mV (10 mV x best |S21| of sp here); x_ss_hot_rclow: amp = 54.65 mV (10 mV x best |S21| of sp here); x_ff_cold_rchigh: amp = 81.62 mV (10 mV x best |S21| of sp here); tt: amp = 66.67 mV (10 mV x best |S21| of sp here); ss_hot: amp = 53.87 mV (10 mV x best |S21| of sp here); ss_cold: amp = 84.18 mV (10 mV x best |S21| of sp here); ff_cold: amp = 83.61 mV (10 mV x best |S21| of sp here).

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
| fourth_rise_ns | 146.1 | 145.87 | 146.39 | 145.68 | 145.96 | 146.42 | 146.32 | 145.67 |
| idd_ua | 16.413 | 15.63 | 15.878 | 15.741 | 15.688 | 14.258 | 12.737 | 17.27 |
| row x_cmp_decision_rise (at most 2) | met 0.88489 ns | met 0.65551 ns | met 1.1269 ns | met 0.4947 ns | met 0.74152 ns | met 1.16211 ns | met 1.04974 ns | met 0.48495 ns |
| row x_cmp_decision_fall (at most 2) | met 0.99184 ns | met 0.64664 ns | met 1.22308 ns | met 0.51908 ns | met 0.79953 ns | met 1.21383 ns | met 1.08074 ns | met 0.53841 ns |
