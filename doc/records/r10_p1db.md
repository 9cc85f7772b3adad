# Compression, device voltages and M1's current at -22 dBm (reviews R10 and S8)

Written by `make record-r10` (funl_meas/r10_record.py) on 2026-12-25, commit b75c351.
The whole macro on transistors (drawn core extracted, board and bonds of every bench), ENCAL low, the tank
at the corner's best code on the sp bench, run first at the corner (`signoff sim signoff/funl.toml sp --corner C`: its rs_prime_code), a tone at each available input level: `signoff sim benches/records/records.toml p1db_tran --corner C --at code=K --at pin=LEVELS`
(levels -40, -30, -26, -24, -22, -20, -18, -16, -14, -12, -10 dBm; 100 periods after 100 ns). The transistors' P1dB is where the gain has fallen 1 dB below its value at -40 dBm, interpolated between levels. The model's is model.ip1db_dbm from `signoff sim signoff/funl.toml model --corner C`.

## ss_cold, code 1

Transistors' input P1dB: **-17.66 dBm**; the model's: **-18.689 dBm**.

| Pin (dBm) | gain (dB) | compression (dB) | m2_vds_max | m2_vdg_max | m1_vds_max | d_max | d_swing_pk | m1_id_max | m1_id_min | bank_off_vds_max | clamp_n_max | clamp_p_max | rfin_over_vdd | bank_x1_vds_max | bank_x1_vdb_min | bank_x2_vds_max | bank_x2_vdb_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 19.20 | 0.00 | 1.289 | 0.301 | 0.405 | 1.694 | 0.081 | 6.070 | 4.855 | 0.877 | 1.030 | 0.626 | -0.585 | 0.877 | 0.741 | 0.877 | 0.741 |
| -30 | 19.16 | 0.04 | 1.438 | 0.474 | 0.433 | 1.868 | 0.255 | 7.450 | 3.636 | 1.025 | 1.068 | 0.670 | -0.540 | 1.023 | 0.596 | 1.025 | 0.595 |
| -26 | 19.09 | 0.12 | 1.561 | 0.618 | 0.457 | 2.014 | 0.401 | 8.666 | 2.698 | 1.149 | 1.101 | 0.707 | -0.501 | 1.146 | 0.475 | 1.149 | 0.473 |
| -24 | 19.01 | 0.19 | 1.644 | 0.716 | 0.474 | 2.114 | 0.500 | 9.527 | 2.112 | 1.233 | 1.124 | 0.733 | -0.474 | 1.230 | 0.393 | 1.233 | 0.391 |
| -22 | 18.89 | 0.32 | 1.743 | 0.834 | 0.495 | 2.235 | 0.621 | 10.610 | 1.477 | 1.336 | 1.153 | 0.766 | -0.439 | 1.332 | 0.293 | 1.336 | 0.291 |
| -20 | 18.67 | 0.53 | 1.857 | 0.973 | 0.523 | 2.377 | 0.764 | 11.934 | 0.856 | 1.458 | 1.191 | 0.807 | -0.395 | 1.453 | 0.177 | 1.458 | 0.173 |
| -18 | 18.31 | 0.89 | 1.981 | 1.126 | 0.557 | 2.537 | 0.924 | 13.445 | 0.359 | 1.593 | 1.240 | 0.859 | -0.339 | 1.588 | 0.048 | 1.593 | 0.044 |
| -16 | 17.69 | 1.52 | 2.102 | 1.278 | 0.591 | 2.696 | 1.084 | 14.878 | 0.082 | 1.730 | 1.306 | 0.929 | -0.269 | 1.723 | -0.081 | 1.730 | -0.085 |
| -14 | 16.70 | 2.50 | 2.207 | 1.405 | 0.614 | 2.832 | 1.221 | 16.013 | 0.005 | 1.846 | 1.394 | 1.027 | -0.185 | 1.839 | -0.188 | 1.846 | -0.194 |
| -12 | 15.38 | 3.83 | 2.289 | 1.497 | 0.625 | 2.932 | 1.321 | 17.257 | 0.000 | 1.931 | 1.517 | 1.170 | -0.075 | 1.923 | -0.267 | 1.931 | -0.272 |
| -10 | 13.84 | 5.37 | 2.352 | 1.563 | 0.629 | 3.003 | 1.392 | 18.493 | 0.000 | 1.992 | 1.675 | 1.362 | 0.069 | 1.983 | -0.325 | 1.992 | -0.331 |

## ff_cold, code 6

Transistors' input P1dB: **-18.28 dBm**; the model's: **-19.382 dBm**.

| Pin (dBm) | gain (dB) | compression (dB) | m2_vds_max | m2_vdg_max | m1_vds_max | d_max | d_swing_pk | m1_id_max | m1_id_min | bank_off_vds_max | clamp_n_max | clamp_p_max | rfin_over_vdd | bank_x0_vds_max | bank_x0_vdb_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 19.48 | 0.00 | 1.700 | 0.771 | 0.358 | 2.058 | 0.084 | 5.800 | 4.542 | 1.057 | 0.958 | 1.058 | -1.018 | 1.057 | 0.921 |
| -30 | 19.43 | 0.05 | 1.852 | 0.948 | 0.386 | 2.238 | 0.264 | 7.245 | 3.302 | 1.203 | 0.995 | 1.100 | -0.974 | 1.203 | 0.776 |
| -26 | 19.34 | 0.14 | 1.978 | 1.094 | 0.411 | 2.388 | 0.414 | 8.523 | 2.372 | 1.325 | 1.028 | 1.136 | -0.935 | 1.325 | 0.655 |
| -24 | 19.25 | 0.24 | 2.061 | 1.193 | 0.428 | 2.490 | 0.516 | 9.430 | 1.807 | 1.408 | 1.051 | 1.161 | -0.908 | 1.408 | 0.573 |
| -22 | 19.09 | 0.39 | 2.159 | 1.312 | 0.451 | 2.612 | 0.639 | 10.563 | 1.214 | 1.507 | 1.080 | 1.193 | -0.874 | 1.507 | 0.475 |
| -20 | 18.84 | 0.64 | 2.271 | 1.448 | 0.480 | 2.755 | 0.781 | 11.930 | 0.661 | 1.623 | 1.118 | 1.233 | -0.830 | 1.623 | 0.361 |
| -18 | 18.42 | 1.06 | 2.387 | 1.596 | 0.515 | 2.910 | 0.938 | 13.459 | 0.248 | 1.750 | 1.168 | 1.284 | -0.774 | 1.750 | 0.236 |
| -16 | 17.75 | 1.73 | 2.502 | 1.741 | 0.550 | 3.065 | 1.093 | 14.979 | 0.046 | 1.877 | 1.235 | 1.354 | -0.702 | 1.877 | 0.113 |
| -14 | 16.82 | 2.66 | 2.616 | 1.874 | 0.572 | 3.209 | 1.237 | 16.340 | 0.003 | 1.993 | 1.324 | 1.453 | -0.612 | 1.993 | -0.000 |
| -12 | 15.67 | 3.81 | 2.725 | 1.992 | 0.582 | 3.336 | 1.365 | 17.477 | 0.000 | 2.097 | 1.443 | 1.592 | -0.495 | 2.097 | -0.101 |
| -10 | 14.33 | 5.15 | 2.821 | 2.092 | 0.589 | 3.443 | 1.473 | 18.404 | 0.000 | 2.184 | 1.595 | 1.774 | -0.351 | 2.184 | -0.185 |

Voltages (V, peaks over the window): m2_vds_max D - N1 across M2, m2_vdg_max D - VCAS, m1_vds_max N1 - S across M1, d_max D against VSS, d_swing_pk D's swing: its largest excursion from its time-weighted mean over the window, above or below (D against VSS; not half the peak-to-peak), bank_off_vds_max the bank's off switches' drain to VSS, clamp_n_max RFIN - VSSI across the grounded-gate nfet, clamp_p_max VDD - RFIN across the gate-tied pfet, rfin_over_vdd RFIN - VDD (the pfet's drain junction forward when positive); for each bank switch K off at the corner's code, bank_xK_vds_max its peak drain-to-source and bank_xK_vdb_min its lowest drain-to-body (source and body are both VSS: the first is the drain-to-body peak too, and the drain junction is forward when the second falls below about -0.5 V).

Currents (mA, over the window): m1_id_max and m1_id_min M1's largest and least drain current, the current into its drain N1 positive. It is ngspice's @m...[id] of the kit's BSIM4 device in the funl_core instance found by its nodes (gate G, drain and source N1 and S; funl_meas.core_probe), given by ngspice in the conducting sense and signed by V(N1) - V(S): the conduction current, without the charging currents of the device's capacitances. A least near 0 is M1 cut off for part of the period: its current clips at zero.
