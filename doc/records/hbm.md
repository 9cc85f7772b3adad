# HBM strikes on the pin pairs (review C2)

Written by `make record-hbm` (mk/esdrecords.mk) on 2026-12-25, commit bd9e93f with uncommitted changes:
`signoff sim benches/records/records.toml hbm_strike --corner C --at pair=P --at pol=S --at jdiode=J`
(benches/blocks/hbm_strike.sp), the drawn leaves extracted.
The whole macro, unpowered, takes the standard HBM network (100 pF at +-2 kV, 1.5 kohm, 5 uH: 1.25 A peak
into a short, about 7 ns rise, 150 ns decay) into the struck pin against the grounded pin, each through
its bondwires (benches/board.spice); the other supply pins float but for the macro's own devices, and
the signal pins are open but for 1 Mohm to VSS. Voltages are between the macro's pins (inside the
bonds), the largest and the least over 600 ns; the current is the strike's peak, signed as the strike.

Junctions: "BSIM" is the kit's transistor models alone, whose every drain and source junction sits behind
a fixed 50 ohm body network (rbodymod 1, whatever the device's size: about 30 ohm through a 140 um
clamp's drain at an ampere); "diodes" adds the strike's forward junctions (MP1's and MN1's drains at the
pad, MCL's drains) as the kit's diodes of their extracted area and edge (jdiode = 1).

The kit's BSIM and diode models are outside their range at these currents: no snapback, no series
resistance in the kit's diode model, no heating. Every figure is an estimate.

| pin pair | strike | corner | junctions | peak current (A) | peak voltages, largest / least (V) | aim | met | run (s) |
|---|---|---|---|---|---|---|---|---|
| VDD/VSS | +2 kV | tt | BSIM | 1.25 | VDD - VSS 1.99 / -2.85e-17 | -2.5 V <= VDD - VSS <= 2.5 V | yes | 25 |
| VDD/VSS | +2 kV | tt | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.12878e-08, timestep = 2.82127e-21: trouble with node "xdut.xesd.snb", tran simulation(s) aborted | - | **not run** | 21 |
| VDD/VSS | +2 kV | ss_hot | BSIM | 1.25 | VDD - VSS 2.07 / 2.03e-16 | -2.5 V <= VDD - VSS <= 2.5 V | yes | 24 |
| VDD/VSS | +2 kV | ss_hot | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.83174e-08, timestep = 1.49346e-21: trouble with node "rfin", tran simulation(s) aborted | - | **not run** | 27 |
| VDD/VSS | -2 kV | tt | BSIM | -1.25 | VDD - VSS 2.98e-17 / -1.8 | -2.5 V <= VDD - VSS <= 2.5 V | yes | 23 |
| VDD/VSS | -2 kV | tt | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.21433e-08, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **not run** | 18 |
| VDD/VSS | -2 kV | ss_hot | BSIM | -1.25 | VDD - VSS 2.04e-16 / -1.95 | -2.5 V <= VDD - VSS <= 2.5 V | yes | 22 |
| VDD/VSS | -2 kV | ss_hot | diodes | -1.25 | VDD - VSS 1.45e-17 / -0.762 | -2.5 V <= VDD - VSS <= 2.5 V | yes | 31 |
| RFIN/VSSI | +2 kV | tt | BSIM | 1.24 | RFIN - VSSI 4.8 / -2.11e-19; VDD - VSS 1.99 / -1.13e-17; VSS - VSSI 1.01 / -2.51e-18 | -2 V <= RFIN - VSSI <= 4.5 V | no | 20 |
| RFIN/VSSI | +2 kV | tt | diodes | 1.24 | RFIN - VSSI 4.02 / -3.17e-19; VDD - VSS 1.98 / -1.03e-17; VSS - VSSI 1.01 / 4.36e-18 | -2 V <= RFIN - VSSI <= 4.5 V | yes | 20 |
| RFIN/VSSI | +2 kV | ss_hot | BSIM | 1.24 | RFIN - VSSI 4.82 / -3.19e-17; VDD - VSS 2.07 / -1.12e-17; VSS - VSSI 0.848 / -6.37e-18 | -2 V <= RFIN - VSSI <= 4.5 V | no | 19 |
| RFIN/VSSI | +2 kV | ss_hot | diodes | 1.24 | RFIN - VSSI 3.84 / -3.55e-17; VDD - VSS 2.08 / -3.13e-18; VSS - VSSI 0.848 / -6.67e-18 | -2 V <= RFIN - VSSI <= 4.5 V | yes | 18 |
| RFIN/VSSI | -2 kV | tt | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.51095e-08, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **not run** | 16 |
| RFIN/VSSI | -2 kV | tt | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.13894e-08, timestep = 6.25e-22: trouble with xdut.xesd.x11:pdiode-instance d.xdut.xesd.x11.dsky130_fd_p | - | **not run** | 15 |
| RFIN/VSSI | -2 kV | ss_hot | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.76984e-08, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **not run** | 15 |
| RFIN/VSSI | -2 kV | ss_hot | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.72246e-08, timestep = 6.25e-22: trouble with xdut.xesd.x15:ndiode-instance d.xdut.xesd.x15.dsky130_fd_p | - | **not run** | 16 |
| VSS/VSSI | +2 kV | tt | BSIM | 1.25 | VSS - VSSI 1.01 / -2.57e-18 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 16 |
| VSS/VSSI | +2 kV | tt | diodes | 1.25 | VSS - VSSI 1.01 / -1.28e-18 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 15 |
| VSS/VSSI | +2 kV | ss_hot | BSIM | 1.25 | VSS - VSSI 0.848 / -2.22e-17 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 16 |
| VSS/VSSI | +2 kV | ss_hot | diodes | 1.25 | VSS - VSSI 0.848 / -3.83e-18 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 17 |
| VSS/VSSI | -2 kV | tt | BSIM | -1.25 | VSS - VSSI 8.63e-19 / -0.94 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 15 |
| VSS/VSSI | -2 kV | tt | diodes | -1.25 | VSS - VSSI -5.56e-19 / -0.94 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 16 |
| VSS/VSSI | -2 kV | ss_hot | BSIM | -1.25 | VSS - VSSI 1.94e-17 / -0.84 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 15 |
| VSS/VSSI | -2 kV | ss_hot | diodes | -1.25 | VSS - VSSI 7.91e-18 / -0.84 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 15 |
