Follower fit with gm from IC2
=============================

Failure
-------

The first fit of the follower solved its two-port from the tank to e2 as a
hybrid-pi with gm2 set to IC2/VT (180 mS at tt). It returned a series C_IN of
61 fF against the drawn 0.49 pF, and G_E2 of -68 mS, both far from any
element of the circuit. The model still met the S21 row at tt (0.47 dB), so
the fault showed only in the parameters.

Cause
-----

Q2's emitter and base resistances degenerate its transconductance. Seen from
the follower's terminals it is about 56 mS at tt, not 180 mS, and the solver
pushed the difference into the other elements.

Fix
---

The fit now takes C_IN from the instance alone at the corner and solves, at
each frequency, for the gm that gives the series branch exactly that
reactance. The model carries the result as R_DEG2 (12.4 ohm at tt), so that
gm2 = IC2/(VT + R_DEG2·IC2). The fit then returns R_SB2 of 33.5 ohm (R_S and
Q2's base resistance), C_PI2 of 22 fF, C_B2 of 26 fF and C_E2 of 70 fF at
tt, each nearly constant from 20 to 40 GHz. A test feeds the fit a follower
of known elements and checks that it returns them.
