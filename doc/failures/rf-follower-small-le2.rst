Output gain with a 0.2 nH L_E2
==============================

Failure
-------

L_E2 was cut from 0.9 nH to 0.2 nH so that IC2 no longer rests on the bench
inductor's DC resistance (see the section Follower bias in the RF stages
note). With nothing else changed but R_Er2, peak S21 at tt fell from 16.78 dB
at 28.6 GHz to 13.19 dB at 29.0 GHz, and the least S21 from 26 to 30 GHz
from 11.11 dB to 8.79 dB (``signoff sim -j 1 --out DIR signoff/etavolt.toml
sparam --corner tt`` on the extracted core, before and after the change).

Cause
-----

At 28 GHz the follower's output impedance is inductive, because the tank's
impedance at its base appears at the emitter times jf/fT. L_E2 of 0.9 nH and
the emit node's 62 fF of wiring were near resonance, so the emitter saw
little more than the 50 ohm load. A 0.2 nH shunt is 35 ohm at 28 GHz, and the
divider it forms with the inductive output impedance takes the gain. Its loss
under ``ind_q10`` (about 350 ohm in parallel form) costs a further 0.6 dB or
so.

Fix
---

A cap_cmim from emit to vss (C_E2) resonates L_E2 with the node's wiring near
the band. On the same sizes, 0.15 pF brought peak S21 at tt back to
15.84 dB. Its size was re-centred on each later layout, because the emit
node's wiring fell from 62 fF to 30 fF when R_O was narrowed, and it is now
0.12 pF (9 um). The resonance adds selectivity at the emitter, so the band
edges lose about 1 dB more than the peak, and the larger C_E2 that gives the
highest peak (0.22 pF) narrows the band further: S21 at slow_hot fell to
6.82 dB with it.
