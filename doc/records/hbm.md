# HBM strikes on the pin pairs (review C2)

Written by `make record-hbm` (mk/esdrecords.mk) on 2026-12-25, commit fe49bb1 with uncommitted changes:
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
| VDD/VSS | +2 kV | tt | BSIM | - | **no figure**: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more | - | **not run** | 15 |
| VDD/VSS | +2 kV | tt | diodes | 1.25 | VDD - VSS 1.99 / 9.55e-05 | -2.5 V <= VDD - VSS <= 2.5 V | yes | 9 |
| VDD/VSS | +2 kV | ss_hot | BSIM | - | **no figure**: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more | - | **not run** | 24 |
| VDD/VSS | +2 kV | ss_hot | diodes | 1.25 | VDD - VSS 2.08 / -1.24e-05 | -2.5 V <= VDD - VSS <= 2.5 V | yes | 10 |
| VDD/VSS | -2 kV | tt | BSIM | - | **no figure**: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more | - | **not run** | 246 |
| VDD/VSS | -2 kV | tt | diodes | -1.25 | VDD - VSS -0.000143 / -0.853 | -2.5 V <= VDD - VSS <= 2.5 V | yes | 23 |
| VDD/VSS | -2 kV | ss_hot | BSIM | - | **no figure**: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more | - | **not run** | 17 |
| VDD/VSS | -2 kV | ss_hot | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.95393e-07, timestep = 6.25e-22: trouble with node "hbm", tran simulation(s) aborted | - | **not run** | 89 |
| RFIN/VSSI | +2 kV | tt | BSIM | - | **no figure**: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more | - | **not run** | 10 |
| RFIN/VSSI | +2 kV | tt | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.06395e-09, timestep = 6.25e-22: trouble with node "hbm", tran simulation(s) aborted | - | **not run** | 27 |
| RFIN/VSSI | +2 kV | ss_hot | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.09164e-09, timestep = 6.25e-22: trouble with node "hbm", tran simulation(s) aborted | - | **not run** | 81 |
| RFIN/VSSI | +2 kV | ss_hot | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.05769e-09, timestep = 6.25e-22: trouble with node "hbm", tran simulation(s) aborted | - | **not run** | 16 |
| RFIN/VSSI | -2 kV | tt | BSIM | - | **no figure**: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more | - | **not run** | 10 |
| RFIN/VSSI | -2 kV | tt | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.00918e-07, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **not run** | 231 |
| RFIN/VSSI | -2 kV | ss_hot | BSIM | - | **no figure**: ngspice: exit code -15 | - | **not run** | 612 |
| RFIN/VSSI | -2 kV | ss_hot | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.07415e-07, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **not run** | 11 |
| VSS/VSSI | +2 kV | tt | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.15556e-09, timestep = 6.25e-22: trouble with node "xdut.xclamp.gcl", tran simulation(s) aborted | - | **not run** | 12 |
| VSS/VSSI | +2 kV | tt | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.16175e-09, timestep = 6.25e-22: trouble with node "vref#branch", tran simulation(s) aborted | - | **not run** | 28 |
| VSS/VSSI | +2 kV | ss_hot | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.12471e-09, timestep = 6.25e-22: trouble with node "vref#branch", tran simulation(s) aborted | - | **not run** | 10 |
| VSS/VSSI | +2 kV | ss_hot | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.12504e-09, timestep = 6.25e-22: trouble with node "vref#branch", tran simulation(s) aborted | - | **not run** | 10 |
| VSS/VSSI | -2 kV | tt | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.10392e-09, timestep = 6.25e-22: trouble with node "vref#branch", tran simulation(s) aborted | - | **not run** | 8 |
| VSS/VSSI | -2 kV | tt | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.12598e-09, timestep = 6.25e-22: trouble with node "vref#branch", tran simulation(s) aborted | - | **not run** | 10 |
| VSS/VSSI | -2 kV | ss_hot | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.12224e-09, timestep = 6.25e-22: trouble with node "vref#branch", tran simulation(s) aborted | - | **not run** | 7 |
| VSS/VSSI | -2 kV | ss_hot | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.12306e-09, timestep = 6.25e-22: trouble with node "vref#branch", tran simulation(s) aborted | - | **not run** | 9 |
