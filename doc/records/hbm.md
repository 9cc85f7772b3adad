# HBM strikes on the pin pairs (review C2)

Written by `make record-hbm` (mk/esdrecords.mk) on 2026-12-25, commit 76b1f4a:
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

Runs that stop: the kit's diode_pw2nd_05v5 steps its charge where its forward bias crosses 0.1 V, and
where a floating net drifts slowly across it ngspice's step collapses (benches/blocks/hbm_strike.sp).

The kit's BSIM and diode models are outside their range at these currents: no snapback, no series
resistance in the kit's diode model, no heating. Every figure is an estimate.

| pin pair | strike | corner | junctions | peak current (A) | peak voltages, largest / least (V) | aim | met | run (s) |
|---|---|---|---|---|---|---|---|---|
| VDD/VSS | +2 kV | tt | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.35276e-09, timestep = 6.25e-22: trouble with node "xdut.xesd.snb", tran simulation(s) aborted | - | **stopped, unjudged** | 12 |
| VDD/VSS | +2 kV | tt | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.42243e-08, timestep = 6.25e-22: trouble with node "hbm", tran simulation(s) aborted | - | **stopped, unjudged** | 19 |
| VDD/VSS | +2 kV | ss_hot | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.46739e-09, timestep = 6.25e-22: trouble with node "vref#branch", tran simulation(s) aborted | - | **stopped, unjudged** | 10 |
| VDD/VSS | +2 kV | ss_hot | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.83353e-08, timestep = 2.74706e-22: trouble with node "hbm", tran simulation(s) aborted | - | **stopped, unjudged** | 18 |
| VDD/VSS | -2 kV | tt | BSIM | -1.25 | VDD - VSS 0 / -3.24 | -2.5 V <= VDD - VSS <= 2.5 V | no | 16 |
| VDD/VSS | -2 kV | tt | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.21702e-08, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **stopped, unjudged** | 14 |
| VDD/VSS | -2 kV | ss_hot | BSIM | -1.25 | VDD - VSS 0 / -3.58 | -2.5 V <= VDD - VSS <= 2.5 V | no | 19 |
| VDD/VSS | -2 kV | ss_hot | diodes | -1.25 | VDD - VSS -2.04e-21 / -0.762 | -2.5 V <= VDD - VSS <= 2.5 V | yes | 21 |
| RFIN/VSSI | +2 kV | tt | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.02092e-09, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **stopped, unjudged** | 11 |
| RFIN/VSSI | +2 kV | tt | diodes | 1.24 | RFIN - VSSI 4.05 / -3.42e-19; VDD - VSS 2 / -1.68e-17; VSS - VSSI 1.01 / 8.24e-18 | -2 V <= RFIN - VSSI <= 4.5 V | yes | 13 |
| RFIN/VSSI | +2 kV | ss_hot | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.02092e-09, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **stopped, unjudged** | 10 |
| RFIN/VSSI | +2 kV | ss_hot | diodes | 1.24 | RFIN - VSSI 3.84 / -1.13e-18; VDD - VSS 2.07 / -5.72e-19; VSS - VSSI 0.848 / -5.52e-19 | -2 V <= RFIN - VSSI <= 4.5 V | yes | 14 |
| RFIN/VSSI | -2 kV | tt | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.02092e-09, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **stopped, unjudged** | 12 |
| RFIN/VSSI | -2 kV | tt | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.1389e-08, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **stopped, unjudged** | 13 |
| RFIN/VSSI | -2 kV | ss_hot | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.02092e-09, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **stopped, unjudged** | 10 |
| RFIN/VSSI | -2 kV | ss_hot | diodes | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.72253e-08, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **stopped, unjudged** | 12 |
| VSS/VSSI | +2 kV | tt | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.07912e-09, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **stopped, unjudged** | 11 |
| VSS/VSSI | +2 kV | tt | diodes | 1.25 | VSS - VSSI 1.01 / -3.74e-18 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 11 |
| VSS/VSSI | +2 kV | ss_hot | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.07751e-09, timestep = 6.25e-22: trouble with node "rfin", tran simulation(s) aborted | - | **stopped, unjudged** | 12 |
| VSS/VSSI | +2 kV | ss_hot | diodes | 1.25 | VSS - VSSI 0.848 / -6.79e-18 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 14 |
| VSS/VSSI | -2 kV | tt | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.34521e-08, timestep = 6.25e-22: trouble with node "xdut.xesd.snb", tran simulation(s) aborted | - | **stopped, unjudged** | 10 |
| VSS/VSSI | -2 kV | tt | diodes | -1.25 | VSS - VSSI 1.55e-19 / -0.94 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 10 |
| VSS/VSSI | -2 kV | ss_hot | BSIM | - | **no figure**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.55687e-08, timestep = 6.25e-22: trouble with node "vref#branch", tran simulation(s) aborted | - | **stopped, unjudged** | 11 |
| VSS/VSSI | -2 kV | ss_hot | diodes | -1.25 | VSS - VSSI 4.46e-18 / -0.84 | -1.5 V <= VSS - VSSI <= 1.5 V | yes | 13 |
