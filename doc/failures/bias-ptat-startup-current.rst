Start-up draw of bias_ptat
==========================

Design
------

The start-up circuit of ``bias_ptat`` compares a small PMOS copy of the core
current (``xmp_sense``) with a long NMOS pull-down (``xmn_pulldown``). Once the
core runs, the copy wins, the sense node goes to vdd and the kick device
releases pbias. The current that the start-up circuit draws after start is
therefore the saturation current of the pull-down, with its gate at vdd.

Failure
-------

The first cut used a 0.15u by 20u pull-down. It drew 1.92 uA at fast_cold
(ff, 1.32 V, -20 C), just under the 2 uA limit, because the pull-down current
grows with supply and with the fast NMOS.

Fix
---

The pull-down was lengthened to 40u. The bench ``bias_chain`` now reports
``istart_ua`` as follows.

========== ==========
Corner     istart_ua
========== ==========
tt         0.60
slow_cold  0.48
fast_cold  0.97
slow_hot   0.34
========== ==========

If you shorten the pull-down again, check ``istart_ua`` at fast_cold first. A
longer pull-down lowers the draw but also lowers the core current at which the
kick releases, which is about 24 times the pull-down current.
