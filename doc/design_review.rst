Funl: second review of the plan
===============================

Five cases found by reading the plan and the specification, without simulation. Each held for the plan as it
was written; below, each in brief, and what this project did about it.

1. The stored code needs the test clock
---------------------------------------

With the reset value taken from the TC pins by a synchronous load, CODE keeps its power-up value when TCLK does
not run, as in a receiver in the field. **Fixed**: RST_N clears an "active or done" flag asynchronously, and
while it is 0 CODE is TC combinationally (rtl/funl_trim.sv). Test: the Icarus reset test powers up with TC = 5,
ENCAL low and TCLK stopped (low and high), pulses RST_N and requires CODE = 5 and DONE = 0.

2. The search can start while the input DC block is still charging
------------------------------------------------------------------

RB (10 kohm) and the board's 100 pF DC block give a 1 us time constant; a search started with EN would sample
code 0 with M1 still off and walk up with the rising bias. A transient that starts from the operating point
cannot show it. **Still open (listed)**: the trim procedure must hold RST_N low for at least 10 us (10 RB Cdc)
after EN, supply and tone are present; the logic already waits 16 cycles after release. The trim run that steps
EN from low is not built yet and stands in signoff/pending.

3. No bench holds the production code over temperature and supply
-----------------------------------------------------------------

Production trims once and stores the code in TC; the trim bench instead searches afresh at each corner's own
temperature and supply, so the drift of a stored code is never measured. **Not built yet (listed)**: for each
process corner, a search at 27 C and 1.8 V whose code is then applied through TC at the corner's temperature and
supply, reporting the worse S21 and loss in the existing rows. It stands in signoff/pending.

4. The compression budget used a transconductance 2.5 times too low
-------------------------------------------------------------------

The plan's NQS floor implied gm near 57 mS, which with the input's voltage gain makes the drain current swing
exceed I_D at -22 dBm. **Fixed in the circuit**: M1 is 96 um at 6.5 mA (gm 36 mS at tt, 29 at ss_hot, 48 at
ff_cold) with an inverted-nfet gate-source capacitor restoring Ct, and the output divider puts about 580 ohm at
D. A scratch transient at -22 dBm (not committed; the model's p1db row and its recorded transient are not built
yet) gave 0.34 dB of gain compression at ss_cold (code 1) and 0.22 dB at ff_cold (code 6), with the drain
swinging 0.55 and 0.62 V peak.

5. Raising ENCAL after reset had no agreed result
-------------------------------------------------

The plan did not say whether ENCAL rising after reset starts a search, or whether a search stopped by ENCAL
resumes against a stale sample. **Fixed**: ENCAL low before DONE aborts the search (CODE back to TC, DONE low);
ENCAL rising with DONE low restarts from code 0 after the settling wait; after DONE, ENCAL changes nothing.
Tests: the Icarus ENCAL tests (an abort at every cycle of a search, each followed by a restart; ENCAL low at
the release of reset, then raised).
