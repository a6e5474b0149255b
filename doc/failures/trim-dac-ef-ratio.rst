Output ratio of trim_dac
========================

Design
------

Each output of ``trim_dac`` is a set of PMOS copies of pbias at L = 1u. The
iref_cb unit is 16u wide and carries 104/34 uA at tt. The iref_ef unit should
carry 300/34 uA.

Failure
-------

The first cut scaled the iref_ef unit by exactly 300/104 (46.16u). At tt the
ratio iref_ef/iref_cb came out 2.857 instead of 2.885, 1% low. The iref_ef load
is heavier, so its drain sits about 84 mV closer to vdd than iref_cb, and the
output conductance at L = 1u costs the difference.

Fix
---

The iref_ef unit was widened to 46.6u, with every iref_ef cell scaled to match.
At tt the outputs are now 104.06 uA and 300.28 uA at code 1000. The ratio still
follows the load across corners (2.857 at slow_cold, 2.896 at fast_cold),
because both outputs share one trim code. If you change the iref_ef load, you
must resize the iref_ef cells.
