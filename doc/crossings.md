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

Run: 2026-12-25 01:22 to 01:37 UTC, commit 460e971.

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

- x_ff_hot_lv cmp_speed: exit 1, no figures; see build/crossings/runs/x_ff_hot_lv/cmp_speed.log
- x_ss_cold_hv cmp_speed: exit 1, no figures; see build/crossings/runs/x_ss_cold_hv/cmp_speed.log
- x_ss_hot_rclow cmp_speed: exit 1, no figures; see build/crossings/runs/x_ss_hot_rclow/cmp_speed.log
- x_ff_cold_rchigh cmp_speed: exit 1, no figures; see build/crossings/runs/x_ff_cold_rchigh/cmp_speed.log
- tt cmp_speed: exit 1, no figures; see build/crossings/runs/tt/cmp_speed.log
- ss_hot cmp_speed: exit 1, no figures; see build/crossings/runs/ss_hot/cmp_speed.log
- ss_cold cmp_speed: exit 1, no figures; see build/crossings/runs/ss_cold/cmp_speed.log
- ff_cold cmp_speed: exit 1, no figures; see build/crossings/runs/ff_cold/cmp_speed.log
- x_ss_cold_hv sp: row rs_prime, missed on the schematic: 40.7926 ohm (at least 32, at most 40)
- x_ff_cold_rchigh sp: row rs_prime, missed on the schematic: 44.4338 ohm (at least 32, at most 40)
- x_ff_cold_coil sp: row rs_prime, missed on the schematic: 42.8822 ohm (at least 32, at most 40)
- ff_cold sp: row rs_prime, missed on the schematic: 42.9325 ohm (at least 32, at most 40)

## sp

RF path: S11 (row s11), mu (row stability), S21 at f0 per tank code.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| s11_max_db | -12.903 | -15.853 | -12.52 | -14.374 | -12.988 | -15.496 | -14.222 | -14.014 | -12.954 | -15.328 | -14.197 |
| mu_min | 1.0039 | 1.0045 | 1.0039 | 1.0045 | 1.0063 | 1.0045 | 1.0029 | 1.0043 | 1.0056 | 1.0041 | 1.0032 |
| mu_min_ghz | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| mu_min_code | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| s21_code0_db | 10.98 | 17.531 | 10.084 | 17.729 | 13.902 | 17.318 | 12.499 | 13.79 | 14.621 | 17.813 | 12.404 |
| s21_code1_db | 11.948 | 18.656 | 11.047 | 18.971 | 14.299 | 18.393 | 13.593 | 15.118 | 15.214 | 19.122 | 13.461 |
| s21_code2_db | 13.019 | 18.527 | 12.105 | 18.996 | 13.922 | 18.201 | 14.865 | 16.403 | 14.878 | 18.988 | 14.675 |
| s21_code3_db | 14.107 | 17.126 | 13.177 | 17.653 | 12.901 | 16.783 | 16.255 | 17.251 | 13.74 | 17.403 | 15.976 |
| s21_code4_db | 15.191 | 15.103 | 14.23 | 15.605 | 11.46 | 14.773 | 17.847 | 17.234 | 12.127 | 15.2 | 17.417 |
| s21_code5_db | 16.035 | 13.181 | 15.04 | 13.643 | 9.9956 | 12.867 | 19.304 | 16.323 | 10.518 | 13.168 | 18.672 |
| s21_code6_db | 16.415 | 11.385 | 15.384 | 11.813 | 8.5379 | 11.087 | 20.264 | 14.837 | 8.9497 | 11.306 | 19.431 |
| s21_code7_db | 16.157 | 9.8113 | 15.111 | 10.21 | 7.1997 | 9.5253 | 20.121 | 13.242 | 7.5324 | 9.6934 | 19.254 |
| rs_prime_ohm | 37.239 | 40.793 | 33.409 | 44.434 | 33.81 | 39.22 | 42.882 | 38.227 | 33.779 | 39.126 | 42.932 |
| rs_prime_min_ohm | 36.194 | 40.019 | 32.495 | 42.136 | 33.317 | 38.391 | 41.642 | 37.453 | 33.212 | 38.244 | 41.713 |
| rs_prime_max_ohm | 37.822 | 43.127 | 33.843 | 45.83 | 34.898 | 41.447 | 44.155 | 39.998 | 35.066 | 41.636 | 43.98 |
| rs_prime_code | 6 | 1 | 6 | 2 | 1 | 1 | 6 | 3 | 1 | 1 | 6 |
| f_in_offset_pct | 0.98978 | 0.36037 | -0.016461 | 1.3759 | 0.080036 | -0.15257 | 1.131 | 0.63351 | 0.02432 | -0.20942 | 1.2079 |
| f_in_offset_min_pct | 0.98978 | 0.36037 | -0.016461 | 1.3026 | 0.080036 | -0.15358 | 1.131 | 0.63351 | 0.02432 | -0.22433 | 1.2079 |
| f_in_offset_max_pct | 1.2767 | 0.90128 | 0.19496 | 1.9524 | 0.37164 | 0.37769 | 1.6693 | 0.95975 | 0.36257 | 0.37471 | 1.6782 |
| row s11 (at most -8) | met -12.9033 dB | met -15.8533 dB | met -12.5202 dB | met -14.374 dB | met -12.9881 dB | met -15.4959 dB | met -14.2217 dB | met -14.0135 dB | met -12.9536 dB | met -15.3275 dB | met -14.1975 dB |
| row stability (at least 1) | met 1.00388 | met 1.00451 | met 1.00389 | met 1.00451 | met 1.00631 | met 1.0045 | met 1.00291 | met 1.00432 | met 1.00561 | met 1.00408 | met 1.00324 |
| row rs_prime (at least 32, at most 40) | met 37.2385 ohm | **missed** 40.7926 ohm | met 33.409 ohm | **missed** 44.4338 ohm | met 33.8097 ohm | met 39.22 ohm | **missed** 42.8822 ohm | met 38.227 ohm | met 33.7795 ohm | met 39.1263 ohm | **missed** 42.9325 ohm |
| row input_resonance (at least -2, at most 2) | met 0.989776 % | met 0.360367 % | met -0.0164611 % | met 1.37587 % | met 0.0800357 % | met -0.152575 % | met 1.13104 % | met 0.633511 % | met 0.0243197 % | met -0.209419 % | met 1.20794 % |
| row s11_band (at most -10) | met -12.9033 dB | met -15.8533 dB | met -12.5202 dB | met -14.374 dB | met -12.9881 dB | met -15.4959 dB | met -14.2217 dB | met -14.0135 dB | met -12.9536 dB | met -15.3275 dB | met -14.1975 dB |

## power

supply power (row power), VCAS and M1's VDS (headroom). The power row bounds tt alone in CI; signoff sim judges it at whatever corner it is asked for, so its verdicts at the other corners are for reading only.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pavg | 0.0094041 | 0.012742 | 0.0099286 | 0.011764 | 0.010333 | 0.0094799 | 0.011163 | 0.010997 | 0.010343 | 0.0094867 | 0.011155 |
| p_mw | 9.4041 | 12.742 | 9.9286 | 11.764 | 10.333 | 9.4799 | 11.163 | 10.997 | 10.343 | 9.4867 | 11.155 |
| vcas | 1.2675 | 1.4362 | 1.3201 | 1.3929 | 1.4217 | 1.3924 | 1.2858 | 1.3563 | 1.4217 | 1.3924 | 1.2858 |
| vds1 | 0.34779 | 0.42567 | 0.35084 | 0.43026 | 0.42951 | 0.39321 | 0.34561 | 0.38949 | 0.42957 | 0.39325 | 0.34559 |
| vgate | 0.92388 | 1.0251 | 1.0022 | 0.94102 | 1.0022 | 1.0132 | 0.94103 | 0.97184 | 1.0022 | 1.0132 | 0.94103 |
| vcas_v | 1.2675 | 1.4362 | 1.3201 | 1.3929 | 1.4217 | 1.3924 | 1.2858 | 1.3563 | 1.4217 | 1.3924 | 1.2858 |
| vds1_v | 0.34779 | 0.42567 | 0.35084 | 0.43026 | 0.42951 | 0.39321 | 0.34561 | 0.38949 | 0.42957 | 0.39325 | 0.34559 |
| vg_v | 0.92388 | 1.0251 | 1.0022 | 0.94102 | 1.0022 | 1.0132 | 0.94103 | 0.97184 | 1.0022 | 1.0132 | 0.94103 |
| row power (at most 17) | met 9.40407 mW | met 12.7423 mW | met 9.92858 mW | met 11.7645 mW | met 10.3327 mW | met 9.47987 mW | met 11.1634 mW | met 10.9974 mW | met 10.3429 mW | met 9.48667 mW | met 11.1549 mW |

## kick

ring-down after a 50 mV supply step (the project's row ring_down).

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | x_ss_hot_coil | x_ss_cold_coil | x_ff_cold_coil | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| e_max | 0.009905 | 0.01041 | 0.0099115 | 0.010385 | 0.010262 | 0.010434 | 0.010045 | 0.010155 | 0.01033 | 0.010485 | 0.0099937 |
| e_min | -0.0024077 | -0.0017853 | -0.0024223 | -0.0017886 | -0.0017036 | -0.0017862 | -0.0025596 | -0.002065 | -0.0016897 | -0.0017927 | -0.0025248 |
| l_max | -7.4247e-09 | -3.2897e-08 | -1.7029e-08 | -3.4361e-08 | -5.5193e-08 | -5.8712e-08 | -1.8293e-08 | -3.3945e-08 | -4.4947e-08 | -5.1479e-08 | -2.1301e-08 |
| l_min | -3.4867e-08 | -4.2706e-08 | -3.9891e-08 | -4.2818e-08 | -8.0149e-08 | -6.7861e-08 | -2.7758e-08 | -4.1771e-08 | -6.9492e-08 | -6.0624e-08 | -3.077e-08 |
| kick_pp_mv | 12.313 | 12.195 | 12.334 | 12.173 | 11.965 | 12.22 | 12.605 | 12.22 | 12.02 | 12.278 | 12.518 |
| late_pp_uv | 0.027442 | 0.0098086 | 0.022862 | 0.0084578 | 0.024957 | 0.009149 | 0.0094652 | 0.0078262 | 0.024545 | 0.0091454 | 0.0094693 |
| ring_decay_db | -113.04 | -121.89 | -114.64 | -123.16 | -113.61 | -122.51 | -122.49 | -123.87 | -113.8 | -122.56 | -122.42 |
| row ring_down (at most -40) | met -113.039 dB | met -121.892 dB | met -114.64 dB | met -123.163 dB | met -113.615 dB | met -122.514 dB | met -122.488 dB | met -123.87 dB | met -113.799 dB | met -122.558 dB | met -122.425 dB |

## trim

whole circuit, search on transistors and logic (rows s21, search, function). Row function_tt bounds tt alone in CI; signoff sim judges it at every corner it is asked for.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh |
|---|---|---|---|---|
| code | 6 | 1 | 6 | 2 |
| done_us | 2.9503 | 1.3503 | 2.9503 | 1.6703 |
| tone_gain_db | 16.352 | 18.695 | 15.318 | 18.873 |
| tone_gain_stored_db | 16.352 | 18.695 | 15.317 | 19.024 |
| rfout_resid_dbc | -66.421 | -66.32 | -66.316 | -66.314 |
| code_nominal | 6 | 1 | 6 | 1 |
| s21_search_db | 16.415 | 18.656 | 15.384 | 18.996 |
| loss_search_db | 0 | 0 | 0 | 0 |
| s21_stored_db | 16.415 | 18.656 | 15.384 | 18.971 |
| loss_stored_db | 0 | 0 | 0 | 0.0244 |
| s21_db | 16.415 | 18.656 | 15.384 | 18.971 |
| s21_loss_db | 0 | 0 | 0 | 0.0244 |
| row s21 (at least 12) | met 16.4153 dB | met 18.6564 dB | met 15.3842 dB | met 18.9715 dB |
| row search (at most 1) | met 0 dB | met 0 dB | met 0 dB | met 0.0244 dB |
| row function_tt (at least 12) | met 16.352 dB | met 18.695 dB | met 15.3175 dB | met 18.8731 dB |
| row function (at least 12) | met 16.352 dB | met 18.695 dB | met 15.3175 dB | met 18.8731 dB |
| row rfout_residual (at most -40) | met -66.4205 dBc | met -66.3197 dBc | met -66.3159 dBc | met -66.3136 dBc |
| row function_stored (at least 12) | met 16.3519 dB | met 18.6949 dB | met 15.3174 dB | met 19.0243 dB |
| row s21_trim_floor (at least 15) | met 16.4153 dB | met 18.6564 dB | met 15.3842 dB | met 18.9715 dB |
| row s21_ceiling_search (at most 19.5) | met 16.4153 dB | met 18.6564 dB | met 15.3842 dB | met 18.9959 dB |
| row s21_ceiling_stored (at most 19.5) | met 16.4153 dB | met 18.6564 dB | met 15.3842 dB | met 18.9715 dB |

## det_levels

funl_det alone: DETI level, the 1 dB step that the detector_step row divides by, settling.

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|
| d30 | 0.9684 | 1.2549 | 1.2434 | 0.93732 | 1.1738 | 1.0018 | 0.94222 | 1.2606 |
| d31 | 0.98848 | 1.3418 | 1.2585 | 1.0308 | 1.2152 | 1.0234 | 1.0269 | 1.3346 |
| det30 | 0.95101 | 1.2453 | 1.2361 | 0.91963 | 1.161 | 0.99354 | 0.93126 | 1.2429 |
| idd | -6.4364e-05 | -6.4367e-05 | -6.4272e-05 | -6.4134e-05 | -6.4339e-05 | -6.4979e-05 | -5.9525e-05 | -6.3837e-05 |
| ioff | -5.0432e-06 | -5.2501e-06 | -5.0337e-06 | -5.2941e-06 | -5.1115e-06 | -5.2713e-06 | -5.2436e-06 | -5.0334e-06 |
| rip | 4.8244e-05 | 4.7434e-05 | 4.5324e-05 | 4.2278e-05 | 4.242e-05 | 1.8994e-05 | 4.4005e-05 | 0.00012496 |
| d120 | 0.98851 | 1.3403 | 1.2585 | 1.0289 | 1.215 | 1.0229 | 1.0255 | 1.3346 |
| d160 | 0.98851 | 1.3415 | 1.2585 | 1.0303 | 1.2152 | 1.0233 | 1.0266 | 1.3346 |
| deti_v | 0.9684 | 1.2549 | 1.2434 | 0.93732 | 1.1738 | 1.0018 | 0.94222 | 1.2606 |
| det_v | 0.95101 | 1.2453 | 1.2361 | 0.91963 | 1.161 | 0.99354 | 0.93126 | 1.2429 |
| step_mv | 20.079 | 86.905 | 15.121 | 93.438 | 41.358 | 21.588 | 84.703 | 73.995 |
| ripple_pp_mv | 0.048244 | 0.047434 | 0.045324 | 0.042278 | 0.042419 | 0.018994 | 0.044005 | 0.12496 |
| err_120ns_mv | 0.0348 | -1.524 | 0.022 | -1.887 | -0.193 | -0.431 | -1.422 | 0.033 |
| err_160ns_mv | 0.037 | -0.322 | 0.022 | -0.409 | 0.019 | -0.084 | -0.3 | 0.069 |
| idd_ua | 59.364 | 59.367 | 59.272 | 59.134 | 59.339 | 59.979 | 54.525 | 58.837 |
| idd_off_ua | 0.043208 | 0.25006 | 0.033734 | 0.29406 | 0.11152 | 0.27125 | 0.24358 | 0.03341 |

Notes: x_ff_hot_lv: amp = 66.18 mV (10 mV x best |S21| of sp here); x_ss_cold_hv: amp = 85.66 mV (10 mV x best |S21| of sp here); x_ss_hot_rclow: amp = 58.78 mV (10 mV x best |S21| of sp here); x_ff_cold_rchigh: amp = 89.08 mV (10 mV x best |S21| of sp here); tt: amp = 72.87 mV (10 mV x best |S21| of sp here); ss_hot: amp = 57.64 mV (10 mV x best |S21| of sp here); ss_cold: amp = 90.39 mV (10 mV x best |S21| of sp here); ff_cold: amp = 93.66 mV (10 mV x best |S21| of sp here).

## sh_track

funl_sh on funl_det: tracking, hold step, droop, crossbar sharing (no locked row: against det_levels' step_mv at the same corner, which the search row rests on).

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|
| da | 0.96842 | 1.255 | 1.2433 | 0.93733 | 1.1738 | 1.0018 | 0.94203 | 1.2606 |
| sa1 | 0.96842 | 1.255 | 1.2433 | 0.93733 | 1.1738 | 1.0018 | 0.94204 | 1.2606 |
| sh1 | 0.9683 | 1.2549 | 1.2432 | 0.93727 | 1.1738 | 1.0018 | 0.94203 | 1.2604 |
| db | 0.98856 | 1.3417 | 1.2587 | 1.0301 | 1.2152 | 1.0231 | 1.026 | 1.3347 |
| sb1 | 0.9885 | 1.3416 | 1.2586 | 1.0298 | 1.2151 | 1.0229 | 1.0254 | 1.3347 |
| sh2 | 0.98827 | 1.3413 | 1.2585 | 1.0291 | 1.2148 | 1.0224 | 1.0246 | 1.3346 |
| sd2 | 0.98793 | 1.3402 | 1.2582 | 1.0283 | 1.2142 | 1.0221 | 1.0239 | 1.3333 |
| sw2 | 0.97814 | 1.2975 | 1.2503 | 0.98649 | 1.1933 | 1.0143 | 0.98706 | 1.2892 |
| dc | 0.96838 | 1.255 | 1.2432 | 0.93743 | 1.1738 | 1.0018 | 0.94207 | 1.2605 |
| deti_v | 0.98856 | 1.3417 | 1.2587 | 1.0301 | 1.2151 | 1.0231 | 1.026 | 1.3347 |
| track_err_first_mv | 0.0007 | 0.005 | 0.002 | 0.0046 | 0.003 | 0.021 | 0.0124 | 0.012 |
| track_err_60ns_mv | -0.0646 | -0.135 | -0.033 | -0.31 | -0.083 | -0.241 | -0.652 | 0.001 |
| hold_step_mv | -0.2227 | -0.331 | -0.125 | -0.687 | -0.262 | -0.505 | -0.816 | -0.062 |
| droop_690_898ns_mv | -0.339 | -1.027 | -0.32 | -0.755 | -0.641 | -0.234 | -0.673 | -1.314 |
| smp_move_15_swaps_mv | -9.7973 | -42.733 | -7.893 | -41.816 | -20.863 | -7.848 | -36.836 | -44.091 |
| deti_minus_smp_mv | -19.558 | -85.202 | -14.949 | -90.883 | -40.372 | -20.376 | -81.818 | -72.774 |
| move_over_difference | 0.50094 | 0.50155 | 0.52799 | 0.4601 | 0.51677 | 0.38516 | 0.45022 | 0.60586 |

Notes: x_ff_hot_lv: amp = 66.18 mV (10 mV x best |S21| of sp here); x_ss_cold_hv: amp = 85.66 mV (10 mV x best |S21| of sp here); x_ss_hot_rclow: amp = 58.78 mV (10 mV x best |S21| of sp here); x_ff_cold_rchigh: amp = 89.08 mV (10 mV x best |S21| of sp here); tt: amp = 72.87 mV (10 mV x best |S21| of sp here); ss_hot: amp = 57.64 mV (10 mV x best |S21| of sp here); ss_cold: amp = 90.39 mV (10 mV x best |S21| of sp here); ff_cold: amp = 93.66 mV (10 mV x best |S21| of sp here).

## cmp_speed

funl_cmp: decision time at 2 mV (crossings row, the bench's 2 ns bound).

| | x_ff_hot_lv | x_ss_cold_hv | x_ss_hot_rclow | x_ff_cold_rchigh | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|

Notes: x_ff_hot_lv: signoff: the measure tc1, tc2, nr found nothing, and other figures rest on it; see build/crossings/runs/x_ff_hot_lv/cmp_speed/spec/cmp_speed/x_ff_hot_lv/run.log; x_ss_cold_hv: signoff: the measure tc1, tc2, nr found nothing, and other figures rest on it; see build/crossings/runs/x_ss_cold_hv/cmp_speed/spec/cmp_speed/x_ss_cold_hv/run.log; x_ss_hot_rclow: signoff: the measure tc1, tc2, nr found nothing, and other figures rest on it; see build/crossings/runs/x_ss_hot_rclow/cmp_speed/spec/cmp_speed/x_ss_hot_rclow/run.log; x_ff_cold_rchigh: signoff: the measure tc1, tc2, nr found nothing, and other figures rest on it; see build/crossings/runs/x_ff_cold_rchigh/cmp_speed/spec/cmp_speed/x_ff_cold_rchigh/run.log; tt: signoff: the measure tc1, tc2, nr found nothing, and other figures rest on it; see build/crossings/runs/tt/cmp_speed/spec/cmp_speed/tt/run.log; ss_hot: signoff: the measure tc1, tc2, nr found nothing, and other figures rest on it; see build/crossings/runs/ss_hot/cmp_speed/spec/cmp_speed/ss_hot/run.log; ss_cold: signoff: the measure tc1, tc2, nr found nothing, and other figures rest on it; see build/crossings/runs/ss_cold/cmp_speed/spec/cmp_speed/ss_cold/run.log; ff_cold: signoff: the measure tc1, tc2, nr found nothing, and other figures rest on it; see build/crossings/runs/ff_cold/cmp_speed/spec/cmp_speed/ff_cold/run.log.

No figures at x_ff_hot_lv, x_ss_cold_hv, x_ss_hot_rclow, x_ff_cold_rchigh, tt, ss_hot, ss_cold, ff_cold (logs in build/crossings/runs/CORNER/cmp_speed.log).
