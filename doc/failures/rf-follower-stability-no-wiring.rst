Stability with no wiring on the follower's base
===============================================

Failure
-------

The drawn core's sizes were stable only with its own wiring. With the
schematic, which has no wiring, ``signoff sim -j 1 --schematic --out DIR
signoff/etavolt.toml sparam --corner CORNER`` gave a least K of -2.48 at
39.7 GHz at tt on the committed core, and -1.47 at tt and -3.45 at fast_cold
with the 0.2 nH L_E2 and C_E2. A compact redraw takes most of that wiring
away, so its extraction lies between the two cases.

Cause
-----

Just below the tank's resonance its impedance is inductive, and through the
follower it puts a negative resistance on the emitter of about the tank's
reactance times f/fT. The drawn core's 11.5 fF on the follower's base bus
(b2) hid it. In a copy of the extracted netlist with the wiring capacitance
of the tank, b2_in and the emit node scaled to the compact budgets and L_C1
at 0.536 nH, K at fast_cold was 3.67. With b2's wiring scaled as well, so
that b2_in and b2 hold 8 fF together, it fell to 1.09.

Fix
---

Three forms were compared on that copy (from the layout with three Q2 units
and the 2.5 ohm R_O), each with L_C1 re-centred so that the tt peak sits at
28.7 GHz, and each with the schematic run at the same L_C1:

- a small cap_cmim from b2 to vss (4.6 fF with 1.7 um sides) with two Q2
  units: least S21 over the four corners 10.33 dB, K with no wiring 1.48,
- R_O raised to 9 ohm with two Q2 units: 10.50 dB and 1.48,
- R_O of 9 ohm with three Q2 units: 10.91 dB and 0.38.

The capacitor on b2 also detunes the tank as much as the wiring it replaces
and is as sensitive to its own wiring, so R_O was chosen. Q2 runs as two
units, which raises its fT and takes capacitance off the tank. R_O was then
set to 11 ohm for more margin: on the copy of the present layout's
extraction, with L_C1 at 0.640 nH, the least K is 4.71 with the compact
budgets and 2.03 with no wiring, and the least S21 is 10.43 dB. Against
9 ohm on the same copy this costs about 0.2 dB.

The schematic with today's L_C1 (0.4145 nH), where the tank resonates near
45 GHz at fast_cold, still gives K of 0.77 there. Holding it above 1.3 needs
R_O of about 14 ohm (K of 1.47 on the same copy), which costs another 0.3 dB
of S21 in the band. That case disappears once L_C1 is re-centred on the
compact core, so it was left.
