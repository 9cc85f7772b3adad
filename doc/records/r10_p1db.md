# Compression and device voltages at -22 dBm (reviews R10 and S8)

Written by `make record-r10` (funl_meas/r10_record.py) on 2026-12-24, commit 5a8fd28.
The whole macro on transistors (drawn core extracted, board and bonds of every bench), ENCAL low, the tank
at the corner's best code on the sp bench (run C6), a tone at each available input level: `signoff sim benches/records/records.toml p1db_tran --corner C --at code=K --at pin=LEVELS`
(levels -40, -30, -26, -24, -22, -20, -18, -16, -14, -12, -10 dBm; 100 periods after 100 ns). The transistors' P1dB is where the gain has fallen 1 dB below its value at -40 dBm, interpolated between levels. The model's is model.ip1db_dbm from `signoff sim signoff/funl.toml model --corner C`.

## ss_cold, code 1

Transistors' input P1dB: **-17.72 dBm**; the model's: **-19.066 dBm**.

| Pin (dBm) | gain (dB) | compression (dB) | m2_vds_max | m2_vdg_max | m1_vds_max | d_max | bank_off_vds_max | clamp_n_max | clamp_p_max | rfin_over_vdd |
|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 18.57 | 0.00 | 1.281 | 0.302 | 0.424 | 1.705 | 1.696 | 0.992 | 0.660 | -0.623 |
| -30 | 18.53 | 0.04 | 1.446 | 0.497 | 0.458 | 1.901 | 1.865 | 1.024 | 0.700 | -0.582 |
| -26 | 18.46 | 0.11 | 1.583 | 0.661 | 0.486 | 2.066 | 2.006 | 1.053 | 0.734 | -0.546 |
| -24 | 18.38 | 0.19 | 1.677 | 0.772 | 0.506 | 2.179 | 2.103 | 1.073 | 0.758 | -0.521 |
| -22 | 18.26 | 0.31 | 1.789 | 0.907 | 0.530 | 2.316 | 2.221 | 1.099 | 0.787 | -0.489 |
| -20 | 18.05 | 0.52 | 1.919 | 1.065 | 0.561 | 2.477 | 2.360 | 1.132 | 0.824 | -0.448 |
| -18 | 17.67 | 0.90 | 2.057 | 1.238 | 0.598 | 2.656 | 2.514 | 1.175 | 0.871 | -0.398 |
| -16 | 16.96 | 1.61 | 2.180 | 1.397 | 0.638 | 2.823 | 2.659 | 1.233 | 0.935 | -0.340 |
| -14 | 15.78 | 2.80 | 2.266 | 1.510 | 0.666 | 2.943 | 2.762 | 1.317 | 1.028 | -0.269 |
| -12 | 14.29 | 4.28 | 2.332 | 1.585 | 0.676 | 3.025 | 2.833 | 1.432 | 1.160 | -0.171 |
| -10 | 12.65 | 5.93 | 2.383 | 1.640 | 0.681 | 3.083 | 2.884 | 1.583 | 1.335 | -0.035 |

## ff_cold, code 6

Transistors' input P1dB: **-17.94 dBm**; the model's: **-19.581 dBm**.

| Pin (dBm) | gain (dB) | compression (dB) | m2_vds_max | m2_vdg_max | m1_vds_max | d_max | bank_off_vds_max | clamp_n_max | clamp_p_max | rfin_over_vdd |
|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 18.52 | 0.00 | 1.679 | 0.820 | 0.386 | 2.065 | 2.053 | 0.923 | 1.088 | -1.052 |
| -30 | 18.48 | 0.05 | 1.844 | 1.014 | 0.417 | 2.260 | 2.212 | 0.955 | 1.127 | -1.012 |
| -26 | 18.39 | 0.13 | 1.982 | 1.175 | 0.443 | 2.423 | 2.346 | 0.983 | 1.159 | -0.977 |
| -24 | 18.31 | 0.21 | 2.075 | 1.284 | 0.462 | 2.534 | 2.438 | 1.003 | 1.181 | -0.952 |
| -22 | 18.18 | 0.35 | 2.186 | 1.416 | 0.484 | 2.669 | 2.548 | 1.028 | 1.209 | -0.921 |
| -20 | 17.95 | 0.57 | 2.314 | 1.569 | 0.513 | 2.827 | 2.678 | 1.061 | 1.245 | -0.881 |
| -18 | 17.54 | 0.98 | 2.448 | 1.735 | 0.548 | 3.000 | 2.819 | 1.104 | 1.290 | -0.831 |
| -16 | 16.85 | 1.67 | 2.570 | 1.893 | 0.586 | 3.167 | 2.957 | 1.162 | 1.351 | -0.768 |
| -14 | 15.84 | 2.69 | 2.683 | 2.028 | 0.611 | 3.311 | 3.075 | 1.244 | 1.439 | -0.689 |
| -12 | 14.59 | 3.94 | 2.787 | 2.141 | 0.622 | 3.432 | 3.174 | 1.353 | 1.563 | -0.585 |
| -10 | 13.15 | 5.37 | 2.876 | 2.234 | 0.627 | 3.529 | 3.255 | 1.494 | 1.729 | -0.454 |

Voltages (V, peaks over the window): m2_vds_max D - N1 across M2, m2_vdg_max D - VCAS, m1_vds_max N1 - S across M1, d_max D against VSS, bank_off_vds_max the bank's off switches' drain to VSS, clamp_n_max RFIN - VSSI across the grounded-gate nfet, clamp_p_max VDD - RFIN across the gate-tied pfet, rfin_over_vdd RFIN - VDD (the pfet's drain junction forward when positive).
