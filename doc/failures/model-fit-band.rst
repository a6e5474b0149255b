Model fit across the band
=========================

Failure
-------

With every admittance fitted as G + jωC by plain least squares from 20 to
40 GHz, the model's S21 at 28 GHz was 16.76 dB at tt against 16.19 dB for the
whole LNA with the extracted core (0.57 dB). The two stages' measured Y
matrices joined at the tank without any fit gave 16.14 dB, so the split into
blocks was not the cause.

Cause
-----

The tank's net conductance is near 3 mS, and the follower's input
conductance, which is part of it, changes across the sweep. A conductance
fitted over 20 to 40 GHz missed its value at 28 GHz by 0.1 mS, about 3% of
the tank's loss, and the passband at tt is narrow enough (13.7 dB at 27 GHz,
16.1 dB at 28 GHz) that this moved S21 by 0.6 dB.

Fix
---

The fit weighs the points from 26 to 30 GHz fully and the rest at 0.05. The
error at 28 GHz fell to 0.18 dB at tt and is 0.16 dB or less at the other
three corners, and the fitted model stays within 0.4 dB of the joined stage
matrices from 20 to 40 GHz at all four corners.
