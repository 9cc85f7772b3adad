# Compression and device voltages at -22 dBm (reviews R10 and S8)

Written by `make record-r10` (funl_meas/r10_record.py) on 2026-12-25, commit 8df2478.
The whole macro on transistors (drawn core extracted, board and bonds of every bench), ENCAL low, the tank
at the corner's best code on the sp bench (run C6), a tone at each available input level: `signoff sim benches/records/records.toml p1db_tran --corner C --at code=K --at pin=LEVELS`
(levels -40, -30, -26, -24, -22, -20, -18, -16, -14, -12, -10 dBm; 100 periods after 100 ns). The transistors' P1dB is where the gain has fallen 1 dB below its value at -40 dBm, interpolated between levels. The model's is model.ip1db_dbm from `signoff sim signoff/funl.toml model --corner C`.

## ss_cold, code 1

Transistors' input P1dB: **-17.70 dBm**; the model's: **-19.071 dBm**.

| Pin (dBm) | gain (dB) | compression (dB) | m2_vds_max | m2_vdg_max | m1_vds_max | d_max | bank_off_vds_max | clamp_n_max | clamp_p_max | rfin_over_vdd | bank_x1_vds_max | bank_x1_vdb_min | bank_x2_vds_max | bank_x2_vdb_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 18.56 | 0.00 | 1.281 | 0.302 | 0.424 | 1.705 | 0.886 | 0.992 | 0.660 | -0.623 | 0.886 | 0.733 | 0.886 | 0.732 |
| -30 | 18.52 | 0.04 | 1.446 | 0.497 | 0.458 | 1.901 | 1.053 | 1.024 | 0.700 | -0.582 | 1.051 | 0.569 | 1.053 | 0.567 |
| -26 | 18.45 | 0.11 | 1.583 | 0.661 | 0.486 | 2.067 | 1.193 | 1.053 | 0.734 | -0.547 | 1.190 | 0.432 | 1.193 | 0.429 |
| -24 | 18.38 | 0.19 | 1.676 | 0.772 | 0.506 | 2.179 | 1.289 | 1.073 | 0.757 | -0.521 | 1.286 | 0.339 | 1.289 | 0.336 |
| -22 | 18.25 | 0.31 | 1.788 | 0.907 | 0.530 | 2.317 | 1.406 | 1.098 | 0.786 | -0.490 | 1.402 | 0.226 | 1.406 | 0.223 |
| -20 | 18.05 | 0.52 | 1.917 | 1.065 | 0.561 | 2.478 | 1.544 | 1.131 | 0.823 | -0.450 | 1.538 | 0.094 | 1.544 | 0.090 |
| -18 | 17.67 | 0.89 | 2.056 | 1.238 | 0.598 | 2.657 | 1.696 | 1.174 | 0.870 | -0.400 | 1.690 | -0.051 | 1.696 | -0.055 |
| -16 | 16.96 | 1.61 | 2.179 | 1.398 | 0.640 | 2.826 | 1.840 | 1.232 | 0.933 | -0.341 | 1.832 | -0.185 | 1.840 | -0.191 |
| -14 | 15.78 | 2.78 | 2.265 | 1.512 | 0.669 | 2.946 | 1.943 | 1.315 | 1.026 | -0.270 | 1.935 | -0.282 | 1.943 | -0.288 |
| -12 | 14.30 | 4.26 | 2.330 | 1.588 | 0.680 | 3.029 | 2.014 | 1.429 | 1.157 | -0.176 | 2.005 | -0.349 | 2.014 | -0.355 |
| -10 | 12.66 | 5.91 | 2.383 | 1.643 | 0.684 | 3.088 | 2.065 | 1.579 | 1.333 | -0.043 | 2.055 | -0.398 | 2.065 | -0.404 |

## ff_cold, code 6

Transistors' input P1dB: **-17.94 dBm**; the model's: **-19.58 dBm**.

| Pin (dBm) | gain (dB) | compression (dB) | m2_vds_max | m2_vdg_max | m1_vds_max | d_max | bank_off_vds_max | clamp_n_max | clamp_p_max | rfin_over_vdd | bank_x0_vds_max | bank_x0_vdb_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 18.52 | 0.00 | 1.679 | 0.820 | 0.386 | 2.064 | 1.063 | 0.923 | 1.088 | -1.052 | 1.063 | 0.916 |
| -30 | 18.47 | 0.05 | 1.844 | 1.014 | 0.417 | 2.260 | 1.221 | 0.955 | 1.127 | -1.012 | 1.221 | 0.758 |
| -26 | 18.39 | 0.13 | 1.982 | 1.175 | 0.443 | 2.423 | 1.354 | 0.983 | 1.159 | -0.977 | 1.354 | 0.627 |
| -24 | 18.31 | 0.21 | 2.075 | 1.284 | 0.462 | 2.534 | 1.444 | 1.003 | 1.181 | -0.952 | 1.444 | 0.538 |
| -22 | 18.17 | 0.35 | 2.186 | 1.416 | 0.484 | 2.669 | 1.554 | 1.028 | 1.209 | -0.921 | 1.554 | 0.431 |
| -20 | 17.94 | 0.57 | 2.313 | 1.569 | 0.513 | 2.827 | 1.682 | 1.061 | 1.244 | -0.881 | 1.682 | 0.306 |
| -18 | 17.54 | 0.98 | 2.447 | 1.734 | 0.548 | 3.000 | 1.823 | 1.104 | 1.290 | -0.831 | 1.823 | 0.169 |
| -16 | 16.85 | 1.67 | 2.569 | 1.892 | 0.587 | 3.167 | 1.959 | 1.162 | 1.351 | -0.768 | 1.959 | 0.037 |
| -14 | 15.83 | 2.69 | 2.683 | 2.027 | 0.612 | 3.311 | 2.076 | 1.244 | 1.439 | -0.689 | 2.076 | -0.075 |
| -12 | 14.58 | 3.94 | 2.786 | 2.141 | 0.622 | 3.431 | 2.175 | 1.353 | 1.563 | -0.585 | 2.175 | -0.171 |
| -10 | 13.15 | 5.37 | 2.876 | 2.233 | 0.627 | 3.529 | 2.254 | 1.494 | 1.729 | -0.455 | 2.254 | -0.249 |

Voltages (V, peaks over the window): m2_vds_max D - N1 across M2, m2_vdg_max D - VCAS, m1_vds_max N1 - S across M1, d_max D against VSS, bank_off_vds_max the bank's off switches' drain to VSS, clamp_n_max RFIN - VSSI across the grounded-gate nfet, clamp_p_max VDD - RFIN across the gate-tied pfet, rfin_over_vdd RFIN - VDD (the pfet's drain junction forward when positive); for each bank switch K off at the corner's code, bank_xK_vds_max its peak drain-to-source and bank_xK_vdb_min its lowest drain-to-body (source and body are both VSS: the first is the drain-to-body peak too, and the drain junction is forward when the second falls below about -0.5 V).
