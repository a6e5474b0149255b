Start-up proof of bias_ptat
===========================

Design
------

The core of ``bias_ptat`` has two states, the PTAT operating point and the
zero-current state. The start-up circuit pulls pbias low while the core is off,
so only the operating point survives.

Failure
-------

The supply ramp of the ``bias_chain`` bench (0 to vdd in 10 us through 1 ohm)
did not prove the start-up at tt. A scratch copy without the kick device also
started during the ramp there and ended within 0.001% of the operating point.
While vdd rises, the gate capacitance holds pbias near vss, so the mirror
conducts and the core leaves the zero state on its own. At slow_cold the same
copy stayed at zero, while ``op`` still reported the operating point.

Fix
---

The bench now has a release run as well. The supply is at vdd from the start,
a bench switch holds pbias at vdd for 1 us, and the core is then released
from the zero state. The figures are ``iref_cb_held_ua``, ``release_us`` (time
from release to 90% of iref_cb) and ``release_err_pct``. The table compares the
product with the scratch copy.

=================================== ========== ============ ==========
Figure                              tt         slow_cold    slow_hot
=================================== ========== ============ ==========
Product, release_us                 0.014      0.023        0.098
No kick, iref_cb after the ramp     104.05 uA  0.0007 uA    111.54 uA
No kick, release_us                 67.8       none in 200  14.7
=================================== ========== ============ ==========

Note that without the kick the core can still leave the zero state on device
leakage, because the eight-times side carries more current than the unit side
at very low current. You should treat this slow escape as no start-up at all,
since it takes from 15 us to beyond 200 us and vanishes at cold.
