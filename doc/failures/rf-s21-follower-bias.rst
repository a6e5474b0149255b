S21 on the drawn core with the new follower bias
================================================

Failure
-------

With L_E2 at 0.2 nH, the follower's bias and output network re-sized (see the
section Follower bias in the RF stages note) and the input stage left as it
was centred, the least S21 from 26 to 30 GHz on the present extraction misses
the specification's 10 dB at every corner: 6.50 dB at tt, 6.43 dB at
slow_cold, 6.66 dB at slow_hot and 6.09 dB at fast_cold (``signoff sim -j 1
--out DIR signoff/etavolt.toml sparam --corner CORNER``, 2026-12-24). The
same bench on commit 3a02632 gave 11.11, 11.17, 10.14 and 10.18 dB.

Cause
-----

Three effects add up. The 0.2 nH L_E2 and its C_E2 make the emitter's load
selective and lossy (see "Output gain with a 0.2 nH L_E2"), which costs about
1 dB at the band edges. R_O of 11 ohm, which the case with no wiring needs
(see "Stability with no wiring on the follower's base"), costs about 1.4 dB.
Two Q2 units and the new output network take capacitance off the tank, whose
peak moves from 28.6 to 29.6 GHz at tt against the unchanged L_C1. The tank of
the present layout (78 fF) holds too little resistance to leave room for the
first two.

Attempts
--------

Each attempt was run on a copy of the present extraction with the attempt's
sizes written into it, named to the sparam bench through the ``extracted`` key
of a scratch configuration, with a schematic of the same sizes. L_C1 stays at
0.4145 nH unless stated.

Attempt 1
^^^^^^^^^

Q2 of three units, R_O of 2.5 ohm, C_OUT of 2.45 pF and IC2 of 4.29 mA at tt,
with C_E2 swept. With 0.15 pF the least S21 was 10.38, 10.07, 8.44 and
9.53 dB at tt, slow_cold, slow_hot and fast_cold, and with 0.10 pF 9.86, 9.97,
9.39 and 9.22 dB. With 0.15 pF and L_E2's loss taken out, it was 10.73, 10.71,
9.05 and 9.83 dB. K with no wiring stayed at -1.47 (tt) and -3.45
(fast_cold).

Attempt 2
^^^^^^^^^

Two Q2 units, C_E2 of 0.10 pF, C_OUT of 2.45 pF, R_O of 2.5 ohm and a 5.1 fF
cap_cmim (1.8 um sides) from the follower's base to vss, on the extraction of
the layout with three Q2 units with one unit's instance taken out. The least
S21 was 9.36, 8.28, 7.13 and 8.92 dB, and K with no wiring 2.95 (tt) and 0.91
(fast_cold).

Attempt 3
^^^^^^^^^

The committed sizes: two Q2 units, C_E2 of 0.12 pF, C_OUT of 3.46 pF and R_O
of 11 ohm. The least S21 is the figure of the failure above. With L_C1
re-centred to 0.442 nH on the present extraction it is 8.50, 8.47, 8.04 and
7.96 dB. On a copy with the wiring of the tank, the follower's base and the
emit node scaled to the compact budgets (10, 8 and 25 fF) and L_C1 re-centred
to 0.640 nH, it is 11.59, 11.81, 10.43 and 10.64 dB, with K of 4.71 or more,
and NF at 28 GHz from the noise bench on the same copy is 4.87 dB at
slow_hot.

Best figure
-----------

On the present layout with L_C1 unchanged, attempt 1 with 0.10 pF gives the
best least S21, 9.22 dB at fast_cold, but it leaves K with no wiring at
-3.45. The committed sizes give 6.09 dB there, 7.96 dB with L_C1 re-centred,
and 10.43 dB at slow_hot on the copy with the compact budgets.

Fix
---

Not fixed on the present layout. The S21 rows rest on the compact redraw of
``lna_core``, whose lighter tank gives the resistance that the new output
network and R_O take, and on L_C1 re-centred for it.

Later
-----

On the compact core, with L_C1 re-centred at 0.682 nH and the follower
re-sized (C_IN 0.15 pF, R_S 35 ohm, R_O 7.3 ohm, IC2 3.5 mA), S21 is 10.45 to
12.16 dB over the sign-off corners (``signoff run -j 8 signoff/etavolt.toml``
on commit c64a2a0). See the failure note "S21 target on the compact core".
