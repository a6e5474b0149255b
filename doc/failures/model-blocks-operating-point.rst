Operating points of the model's block deck
==========================================

Failure
-------

With R_S at ten times its value (the planted fault ``rs_ten_times``), the
model bench's block deck stopped at slow_hot with ``Transient op failed,
timestep too small``, so the fault gave no value instead of failing the model
row (``signoff run -v -j 7 signoff/etavolt.toml`` on commit 5e24b77,
2026-12-25). Run by hand, the same deck failed in the operating point at code
8 of its sweep and kept the vectors of code 4, so a silent run would have
fitted the DAC's top bit on a stale current.

Cause
-----

The deck chains about twenty operating points over codes, temperatures and
supplies, each from the last, and at 85 C with slow HBTs one step diverged in
the HBTs' self-heating at the default reltol.

Fix
---

The block deck sets ``.option reltol=1e-5``. The deck run by hand then
converged at every point with the code 8 current at 587 uA, and ``signoff run
-v -j 6 signoff/etavolt.toml --only faults`` caught all three planted faults,
``rs_ten_times`` by the model row at every corner (4.92 to 6.47 dB against
1 dB). The model bench prints an error for any ngspice error in its log, so a
failed point can never pass as a figure.
