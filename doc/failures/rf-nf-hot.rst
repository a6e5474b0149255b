Noise figure at 85 C
====================

Failure
-------

On the extracted core the specification's 5.0 dB misses at slow_hot
(5.33 dB) and slowhbt_fastrc_hot (5.30 dB), see On the extracted core below.

The schematic target is a noise figure of at most 4.6 dB at 28 GHz at every
corner and crossing, judged on the noise bench (Etavolt architecture, Budgets).
After three attempts it misses at slow_hot (4.97 dB) and slowhbt_fastrc_hot
(4.96 dB) on the final sizes. Both are within the specification's 5.0 dB by
only 0.03 dB, and an earlier run of the sizes of attempt 3, in which the trim
search ended two codes lower at slow_hot (IC1 603 uA instead of 621 uA), gave
5.02 dB. Every other corner and crossing is at 4.37 dB or less.

Every NF below comes from ``signoff sim signoff/etavolt.toml noise --corner
CORNER`` (``bench/crossings.toml`` for the crossings), with the source at
290 K.

Cause
-----

At 85 C every device term of F - 1 is 1.23 times its 290 K value, and the slow
HBT library adds rb, re and transit time. At the final sizes the parts of
F - 1 at slow_hot are (per-device ``.noise`` run, see the RF stages note,
Noise contributors):

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Source of noise
     - F - 1
   * - Q1 collector shot noise
     - 0.78
   * - Q1 base resistances (rbi, rbp, rbx)
     - 0.49
   * - Q1 emitter, collector and substrate resistance
     - 0.15
   * - L_C1's loss
     - 0.33
   * - Q2
     - 0.20
   * - L_E1's loss
     - 0.10
   * - R_S, R_B2, R_O
     - 0.07

F is 3.14 (4.97 dB), and 4.6 dB needs 2.88. Q1's collector shot noise is above
the 0.62 of an ideal matched common-base stage at 85 C, because Q1's alpha has
fallen to about 0.9 at 28 GHz at 65 uA a unit, and the stage's signal current
falls with it. Raising Q1's density raises its rb noise faster. Even with the
tank, Q2 and their resistors silent, F would be 2.53 (4.0 dB). The tank's
resistance cannot rise much, because its capacitance is already about 56 fF,
19 fF of which are wire loads.

ngspice's ``.sp`` noise gave the noise match at slow_hot for attempt 2: NFmin
3.98 dB against 4.63 dB, referred to the circuit's temperature, with the
optimum source near 76 + j55 ohm at the pin. A lossless input network keeps
the distance between the power match and the noise match, so with S11 held
below -12 dB only part of that 0.65 dB can be won.

Attempt 1
---------

The first cut (commit 04ca536, eight Q1 units, L_E1 0.51 nH, C_DC 1 pF, four
Q2 units, R_S 42 ohm) gave 4.34 dB at tt, 5.31 dB at slow_hot, 4.24 dB at
slow_cold, 3.54 dB at fast_cold, and 4.14, 4.57, 4.25, 5.32, 3.59 and 4.58 dB
at slow_cold_hv, fast_hot_lv, slowhbt_fastrc_cold, slowhbt_fastrc_hot,
fasthbt_slowrc_cold and fasthbt_slowrc_hot. Q1's units and L_E1 were then
swept on copies of the noise bench at slow_hot: six units gave 5.49 dB at best,
eight 5.20 dB, ten 5.17 dB, twelve 5.35 dB, and four units of Nx = 2 gave
5.22 dB. The unit count is not the lever. Eight units stayed.

Attempt 2
---------

The tank was re-centred and the follower's load cut (see the failure note "S21
at the band edges across corners", attempt 2), with three Q2 units and R_S of
10.9 ohm. NF became 4.15 dB at tt, 5.08 dB at slow_hot and 5.12 dB at
slowhbt_fastrc_hot. Q2 and R_S together fell from 0.34 to 0.23 of F - 1 at
slow_hot, while Q1 stayed at 1.57 and L_C1's loss rose from 0.30 to 0.33 with
the smaller inductor.

Attempt 3
---------

The input network was moved towards the noise match. C_DC and L_E1 were swept
on copies of the benches from 0.2 to 1.5 pF and 0.45 to 1.1 nH. NF fell as
both shrank, and |delta| at 1 GHz rose above 0.9 below about 0.7 pF until
C_OUT grew to 2.5 pF. C_DC of 0.3 pF with L_E1 of 0.5 nH was kept, which holds
S11 below -16 dB. A C_DC of 0.25 pF gained under 0.05 dB more for 2 dB of S11,
and 0.2 pF brought S11 to -12.1 dB at fast_cold. NF became 4.11 dB at tt,
4.96 dB at slow_hot and 4.95 dB at slowhbt_fastrc_hot. Q1's part at slow_hot
fell from 1.57 to 1.43 of F - 1, and L_E1's rose from 0.05 to 0.10.

Moving the tank up by 1.5%, so that it peaks nearer 28 GHz at slow_hot,
changed NF by under 0.02 dB. In scratch runs, ten Q1 units with L_C1
re-centred (0.94 to 0.96 times) gave 4.96 dB at slow_hot, but their collector
capacitance pulled the slow_hot passband down to 26.7 to 27.0 GHz and S21 at
30 GHz fell to 9.2 to 9.6 dB, below the specification's 10 dB. Two Q2 units in
place of three, with the ten Q1 units, gave 4.93 dB with S21 at 30 GHz near
9 dB. Neither was kept. The sizes set afterwards for S21 (the failure note
"S21 at the band edges across corners", attempt 4) left NF at 4.13 dB at tt,
4.97 dB at slow_hot and 4.96 dB at slowhbt_fastrc_hot.

On the extracted core
---------------------

On the extracted core the specification's 5.0 dB misses at slow_hot and at the
slowhbt_fastrc_hot crossing. The extraction adds about 35 fF on the tank side,
so L_C1 must shrink, and the tank's loss and everything after it weigh more.
Every figure below comes from ``signoff sim signoff/etavolt.toml noise
--corner CORNER`` (``bench/crossings.toml`` for the crossing) with
``layout = "build/layout/lna_core.gds"`` in force, on a copy of the tree with
that attempt's values and its layout rebuilt by ``make layout``.

Attempt 4
^^^^^^^^^

L_C1 alone was re-centred to 0.385 nH on the schematic's other values. NF was
4.41 dB at tt and 5.31 dB at slow_hot. At slow_hot Q1 gave 1.43 of F - 1,
L_C1's loss 0.48 (0.33 on the schematic) and Q2 0.27. S21 was 8.10 dB at
slow_hot (see the failure note "S21 at the band edges across corners").

Attempt 5
^^^^^^^^^

The input network was moved further towards the noise match, with C_IN at
0.49 pF and L_C1 at 0.40 nH. C_DC was swept from 0.05 to 0.49 pF and L_E1 from
0.4 to 0.8 nH at slow_hot. The least NF was 5.08 dB (C_DC 0.12 pF, L_E1
0.5 nH, 4.21 dB at tt), where Q1's part fell to 1.14 and L_C1's rose to 0.52.
That input network took S11 to -7.7 dB at tt and -6.5 dB at fast_cold, above
the specification's -8 dB, and S21 to 7.7 dB at slow_hot. It was not kept.

Attempt 6
^^^^^^^^^

The values set for S21 on the extracted core (C_DC 0.22 pF, L_E1 0.5 nH,
L_C1 0.4145 nH, C_IN 0.49 pF, R_S 26 ohm, R_O 2.5 ohm, L_E2 0.9 nH) give
4.49 dB at tt, 5.33 dB at slow_hot, 4.28 dB at slow_cold and 3.71 dB at
fast_cold, and 5.30 dB at slowhbt_fastrc_hot. The parts of F - 1 at slow_hot
are Q1 1.35, L_C1's loss 0.46, Q2 0.29, R_S 0.16, L_E1's loss 0.11 and R_B2
0.03, from a copy of that run's deck with per-device noise (the method of the
RF stages note, Noise contributors). R_S costs about 0.1 dB against 10 ohm.
With 10 ohm (and R_O 8.3 ohm) no L_C1 from 0.37 to 0.40 nH gave 10 dB at both
band edges at slow_hot (at best 9.72 dB at 26 GHz with 9.05 dB at 30 GHz), so
the S21 row was put first. A C_DC of 0.18 pF gains 0.04 dB more and leaves S11
at -9.8 dB.

What would close it
-------------------

On the extracted core the row needs about 0.35 dB at slow_hot, and the
reasoning below holds with the larger tank. About 0.4 dB at 85 C is out of
reach of the sizes. Q1's own noise (1.35 to 1.43 of F - 1) is fixed by IC1 and the input match, and the rest after the tank is
already near its floor. Closing the row needs a change of the architecture,
for example gain ahead of the lossy tank, or a larger IC1 with the input match
made by the input network instead of 1/gm, which would need its own review.

On the compact core
-------------------

The compact drawing (commit c64a2a0) met the specification's 5.0 dB at every
sign-off corner: 4.79 dB at slow_hot and 3.93 dB at tt in ``signoff run -j 8
signoff/etavolt.toml`` on 2026-12-24, and 4.81 to 4.90 dB over the 5
mismatch samples at slow_hot. The tank's wiring fell from 24 fF to 9.8 fF, so
L_C1 grew to 0.682 nH, and its loss fell from 0.46 to 0.28 of F - 1 at
slow_hot (see the RF stages note, Noise contributors). The row left the
pending list. The architecture's 4.8 dB target is checked point by point in
the grid note.
