Operating point lost on a mismatch sample
=========================================

Failure
-------

``signoff sim --out build/runs/noise_sh_before signoff/etavolt.toml noise
--corner slow_hot --samples 5 -j 2`` on the design of commit 3a02632 gave a
figure for the nominal run and four samples, and voided sample 5. Its log
ends with ``Error: IC1 of 0 uA lies outside 30% of its PTAT value``, so the
guard of the trim search did its job, but the sample had no figure.

Cause
-----

The search at 27 C and 1.2 V ran (code 9). The ``op`` back at 85 C and 1.08 V
then failed: gmin and source stepping both failed with a NaN from the HBTs'
self-heating, and ngspice's own transient fallback (100 ns steps for 10 us,
trapezoidal) stopped with ``timestep too small``. The noise analysis's own
``op`` failed in the same way, and IC1 read 0 uA.

Fix
---

The RF benches (sparam, noise, function, p1db, noise_sweep) and the model
bench's whole-LNA deck include ``bench/start_supplies.sp`` ahead of the trim
search. It sets ``option method=gear`` and ``optran 0 0 0 100n 60u 0``, so
that every operating point, the search's and each analysis's own, is a 60 us
transient in which every node starts at 0 V and the supplies sit at their DC
level. The PMOS mirror of the core then starts fully on and can start the
core without its start-up circuit: with the kick transistor's gate grounded in
a scratch copy, the noise bench's nominal run at tt still started (4.4853 dB),
while four of its five mismatch samples at tt were voided by a failed
transient. This start is therefore no test of the start-up circuit, which the
startup and bias_chain benches judge. The nodesets on the
bias nodes (see "Operating point lost at hot corners") were removed from these
decks, since the start does not need them. The function and p1db benches set
``option method=trap`` again before their tone transients. The guard in the
trim search stays, so a core still in its zero state voids the run.

These settings were tried on copies of the failing sample's deck and of the
typical sparam and noise decks:

============================================== ===========================================================
Setting                                        Result
============================================== ===========================================================
plain op, then gear transient as the fallback  sample 5 still fails, after the failed Newton steps
(``optran 1 1 1 100n 30u 0``)
trapezoidal start, 10 ns steps for 3 us        sample 5 runs; IC1 at tt 512.5 uA against 513.54 uA, and
                                               514.9 uA after 30 us, from the bench inductors' ringing
gear start, 10 ns steps for 3 us               sample 5 runs; IC1 at tt exact, but S21 least from 26 to
                                               30 GHz at tt 0.07 dB and K 0.16 off the plain op
gear start, 100 ns steps for 60 us             sample 5 runs; S21, K and NF at tt as after 200 us
gear start, 1 us steps for 60 us               sample 5's first op fails (``timestep too small``)
gear start with a 10 us supply ramp            sample 5 fails
============================================== ===========================================================

With the fix, ``signoff sim --out build/runs/noise_sh signoff/etavolt.toml
noise --corner slow_hot --samples 5 -j 2`` gives a figure for every sample:

======== ===== ======= ======
Sample   Code  IC1 uA  NF dB
======== ===== ======= ======
1        10    618.1   5.353
2        11    622.3   5.340
3        10    613.7   5.344
4        9     618.8   5.365
5        9     619.9   5.334
======== ===== ======= ======

The nominal figures at tt move by no more than the simulator's tolerance
(``signoff sim`` of sparam and noise at tt, before and after): S21 least from
26 to 30 GHz 11.1135 to 11.1118 dB, S11 -12.5239 to -12.5245 dB, S22 -4.5065
to -4.5093 dB, K 3.0233 to 3.0273, \|delta\| 0.84552 in both, NF 4.4850 to
4.4852 dB, IC1 513.54 uA in both. Every node voltage of the started operating
point at tt is within 4e-5 of the plain op's, except the extracted core's
floating nets, which a plain op leaves at 0 V and the start leaves at the
charge that the transient put on them. The function bench at slow_hot gives
13.82 dB and the p1db bench at tt -18.86 dBm, as before.

The trim bench (``etavolt/trim.py``) includes the search but not this start,
because its supplies carry a ramp from 0 V for its closing power-up, and the
transient start holds a source with a waveform at its value at time 0: with
the start in the search, every trial of the trim bench read 0 uA.

Later
-----

On the compact core's first re-sized variants the transient start itself
stopped on ``timestep too small`` after a NaN in the HBTs' self-heating, at
several corners and on one mismatch sample at slow_hot, while other sizes
ran. The failure came and went with small changes of the step and length of
the start. ``option method=gear reltol=1e-4`` in ``bench/start_supplies.sp``
ran every variant, corner and sample since, including the sign-off run of
commit c64a2a0. The guard of the trim search is unchanged.
