Resistor stripes off the grid
=============================

Failure
-------

With R_O at 28 um the kit's DRC reported 64 off-grid shapes on every layer of
one rppd, and a TopMetal1 notch of 1.56 um (TM1.b) between the tank strap and
C_IN's top plate once C_IN shrank to 10 um.

Cause
-----

The layout script splits a wide rppd into equal stripes of at most 10 um, so
28 um became three stripes of 9.333 um, off the 5 nm grid. The notch came
from C_IN's top plate standing 1.0 um above the tank strap, which left
1.56 um of TopMetal1 space beside the rise for a plate of that size.

Fix
---

R_O is 27 um (three stripes of 9 um), and the script now stops with an error
when a stripe would fall off the grid. C_IN stands 1.1 um above the strap.
``signoff run -j 2 signoff/lna_core.toml`` on commit c64a2a0 passes DRC.
