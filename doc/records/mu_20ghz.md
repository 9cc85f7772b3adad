# Stability to 20 GHz (review S1)

Written by `make record-mu20` (mk/rfrecords.mk) on 2026-12-24, commit a69a0c3:
`signoff sim signoff/funl.toml sp --corner C --at fwide=20e9`, the sp bench's wide sweep taken from 0.1 to
20 GHz (50 points a decade), all eight codes, with the bondwires of every pin (benches/board.spice) and the
drawn core extracted. Lumped coils keep their loss resistance fixed at its f0 value: above a few GHz
their skin-effect loss is higher than modelled, so these figures lean pessimistic.

| corner | least mu, 0.1-20 GHz | at (GHz) | code | S21 at f0, that code (dB) |
|---|---|---|---|---|
| tt | 1.0037 | 0.1 | 0 | 12.947 |
| ss_hot | 1.0046 | 0.1 | 0 | 14.124 |
| ss_cold | 1.0034 | 0.1 | 0 | 17.244 |
| ff_cold | 1.0029 | 0.1 | 0 | 11.169 |
