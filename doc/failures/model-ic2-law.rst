Model IC2 tied to IC1
=====================

Failure
-------

The model took IC2 as IC2_FIT·icc/IC1_RF, in proportion to IC1. The model
row compares S21 only at the fitted point, where that holds by construction,
so nothing judged IC2 anywhere else. At tt with VDD and VCC at 1.08 V the
transistors' IE2 is 3606 uA against 4699 uA at 1.2 V (-23%), while IC1 falls
only 3%, so the tied law put IC2 about 25% high there.

Cause
-----

The follower's reference has its own headroom. Its iref_ef cells in the trim
DAC leave saturation as VDD falls or as their own current rises (see
"Headroom of the iref_ef output at slow corners"), so IC2 follows VDD far more
than IC1 does and grows less than the code asks.

Fix
---

IC2 has a law of its own in ``model/etavolt_lna.sv``, fitted from the same
block run as IC1's, with Q2's emitter current read at every bias sweep point
and VDD swept 0.06 and 0.12 V each side of the fit (see the model note,
Equations). The first form gave IC2 binary weights of its own from codes 0, 1,
2, 4 and 8, as IC1 has. At tt it put code 15 9% high (5.67 mA against
5.21 mA) and code 7 2% high, because the cells lose headroom as the code
adds current. IC2 is now quadratic in the iref_cb DAC's own step from code 0,
which holds every code within 0.5% at tt and 1.9% at slow_cold (code 15).

The bench takes ``--fit-supply 1.2`` to fit at 1.2 V and compare at the
corner's supplies, and the bench ``model_supply`` runs it so at tt and 1.08 V.
There (``signoff sim --out build/runs/model_offfit signoff/etavolt.toml
model_supply --corner tt --at vdd=1.08 --at vcc=1.08``) the model's S21 is
0.18 dB from the LNA's and its IE2 0.6%. The tied law, evaluated with the same
fit by a Python copy of the model's network, gives 0.40 dB of S21 error and
IC2 25% high, so the S21 row alone would not catch it, and the row
``model_ic2_off_fit`` holds IE2 to 5% there.
