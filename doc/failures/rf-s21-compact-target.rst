S21 target on the compact core
==============================

Failure
-------

The architecture's target is S21 of at least 11 dB from 26 to 30 GHz on the
extracted core at every corner, grid point and crossing. On the compact core
the specification's 10 dB holds at every sign-off corner and on every
mismatch sample, but the 11 dB target misses at slow_hot (10.45 dB, 30 GHz
edge) and on the grid points listed in the grid note.

Cause
-----

The band's centre moves by about 2.4 GHz between slow_hot (27.5 GHz) and
fast_cold (29.9 GHz), and the peak gain by about 5 dB (14 dB at slow_hot
against 19 dB at fast_cold), through the HBT corner, the MIM corner, the
temperature and IC2, which sags to 2.5 mA at slow_hot because the iref_ef
cells leave saturation at 1.08 V. With one tuned tank, L_C1 only trades the
30 GHz edge at slow_hot against the 26 GHz edge at fast_cold. Over every
variant below their sum stayed near 21.6 dB, so both cannot reach 11 dB.

Attempts
--------

Every figure comes from ``signoff sim --samples 0 --out DIR
signoff/etavolt.toml sparam --corner CORNER`` on a copy of the tree with that
attempt's values and its layout rebuilt by ``make layout``, run on
2026-12-24. S21 is the least from 26 to 30 GHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - slow_hot
     - fast_cold
     - tt
     - NF at slow_hot
   * - 1: L_C1 0.64 nH on the follower of the follower-bias note (C_IN 0.49 pF, R_S 26 ohm, R_O 11 ohm)
     - 9.23
     - 11.61
     - 12.56
     - 4.82
   * - 2: C_IN 0.22 pF, R_O 7 ohm, L_C1 0.655 nH
     - 10.55
     - 11.12
     - 12.10
     - 4.80
   * - 3: C_IN 0.15 pF, R_O 7 ohm, L_C1 0.665 nH, C_E2 of 8 um
     - 10.79
     - 10.67
     - 11.55
     - 4.78
   * - 4: as 3 with C_E2 of 9 um and IC2 raised to 3.5 mA
     - 10.68
     - 10.92
     - 11.89
     - 4.78
   * - 5: as 4 with R_S 35 ohm, L_C1 0.675 nH
     - 10.71
     - 10.98
     - 11.91
     - 4.80
   * - 6 (committed): as 5 with L_C1 0.682 nH and R_O of 27 um
     - 10.45
     - 11.22
     - 12.16
     - 4.79

R_S of 16 ohm lowered the band and the peak gain at slow_hot (13.2 dB). A
larger IC2 is limited by the iref_ef cells' margin at tt (25 mV at 3.5 mA).
L_C1 was set by the mismatch rows: at 0.68 nH the least sample was 10.20 dB at
slow_hot and 10.05 dB at fast_cold, at 0.685 nH 10.04 and 10.24 dB, and
0.682 nH gave 10.14 and 10.12 dB in the sign-off run.

Fix
---

None within the stages' sizes. Flattening the band needs a second tuned
element that follows the tank over the corners, or a follower current that
does not sag at 1.08 V (a reference whose voltage does not sit on the DAC's
drain). Both change the architecture and need their own review. The target
miss stays listed in ``signoff/pending`` with its figures.
