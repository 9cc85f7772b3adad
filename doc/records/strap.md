# The decoupling strap doubled (review S5)

Written by `make record-strap` (mk/rfrecords.mk) on 2026-12-24, commit a69a0c3:
`signoff sim signoff/funl.toml sp --corner ss_hot --at strap_scale=K`: the estimated strap between Ld's
return and funl_decap (0.1 nH, 0.05 ohm in spice/funl_analog.spice) at its estimate (K = 1) and doubled
(K = 2), drawn core extracted.

| strap | worst S11 (dB) | least mu | S21 at f0 by code 0..7 (dB) |
|---|---|---|---|
| 1 x 0.1 nH | -16.504 | 1.0046 | 14.124 14.627 14.134 12.848 11.114 9.4375 7.8127 6.3536 |
| 2 x 0.1 nH | -13.824 | 1.0046 | 14.813 14.235 12.742 10.971 9.1115 7.4674 5.9257 4.5524 |
