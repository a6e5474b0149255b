RF rows over mismatch samples
=============================

Failure
-------

The rows ``s21_mismatch`` (S21 from 26 to 30 GHz at least 10 dB on each of 5
mismatch samples at slow_hot and fast_cold) and ``nf_mismatch`` (NF at most
5.0 dB on each of 5 samples at slow_hot) miss on the design of commit
3a02632, run on 2026-12-24 with the transient start of the supplies:

================================================ ========================================== ===========
Run                                              Samples 1 to 5                             Nominal
================================================ ========================================== ===========
``sparam --corner slow_hot --samples 5 -j 1``    S21 10.34, 10.31, **9.92**, 10.52, 10.23 dB  10.13 dB
``sparam --corner fast_cold --samples 5 -j 1``   S21 10.03, 10.09, 10.41, **9.79**, 10.11 dB  10.18 dB
``noise --corner slow_hot --samples 5 -j 2``     NF **5.35, 5.34, 5.34, 5.36, 5.33** dB      **5.33** dB
================================================ ========================================== ===========

Each command is ``signoff sim --out build/runs/NAME signoff/etavolt.toml``
followed by the bench and options shown.

Cause
-----

S21 has 0.13 dB of margin at 30 GHz at slow_hot and 0.18 dB at 26 GHz at
fast_cold on the nominal run, where the passband peaks at 27.7 and 29.6 GHz, and mismatch spreads it by about 0.22 dB (one
sigma over the five samples at either corner). Each sample trims to its own
code (9 to 11 at slow_hot, 2 to 4 at fast_cold), and IC2 moves with it (2847
to 2938 uA at slow_hot, 4695 to 5096 uA at fast_cold). NF misses at slow_hot on
the nominal run already (see "Noise figure at 85 C"), and mismatch moves it by
0.01 dB.

Fix
---

None yet. Both follow the centring of the passband and the tank's
capacitance on the drawn core (the design review's cases 20 and 24), which
belong to the RF stages, not to the benches. The rows stay in and miss.
