S21 at the band edges across corners
====================================

Failure
-------

On the extracted core the specification's 10 dB holds at the four sign-off
corners and the six crossings, with 10.13 dB at slow_hot (30 GHz) as the
least value, after three attempts that missed (see On the extracted core
below).

The schematic target is at least 12 dB of S21 at both edges of 26 to 30 GHz at
every corner and crossing (Etavolt architecture, Budgets), so that extraction
can take 1.5 dB from the specification's 10 dB. After four attempts it still
misses at four of ten: fast_cold (11.69 dB at 26 GHz), slow_hot (11.81 dB at
30 GHz), fasthbt_slowrc_cold (11.91 dB at 26 GHz) and slowhbt_fastrc_hot
(11.97 dB at 30 GHz). The specification's 10 dB holds at all ten.

Every figure below comes from ``signoff sim signoff/etavolt.toml sparam
--corner CORNER`` (``bench/crossings.toml`` for the crossings) on the sizes of
that attempt.

Cause
-----

A single tuned tank followed by an emitter follower gives one peak whose gain
and frequency both follow the HBT corner. At the final sizes the peak is
15.1 dB at 27.55 GHz at slow_hot and 19.4 dB at 29.9 GHz at fast_cold. To
find what moves it, the slow_hot sparam deck of attempt 3 was copied and one
corner setting at a time was put back to typical (scratch runs outside the
project):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change to the slow_hot deck
     - Peak (dB)
     - Peak (GHz)
     - S21 at 30 GHz (dB)
   * - none
     - 14.83
     - 27.45
     - 11.31
   * - HBT library typical
     - 16.64
     - 28.25
     - 14.39
   * - 27 C
     - 15.33
     - 27.65
     - 12.10
   * - 1.2 V (IC2 2.5 to 3.3 mA)
     - 15.35
     - 27.55
     - 12.05
   * - capacitor library typical
     - 14.77
     - 27.45
     - 11.32
   * - resistor library typical
     - 14.92
     - 27.45
     - 11.39

The HBT library alone moves the peak by 1.8 dB and 0.8 GHz, through larger
junction capacitances (cje and cjc up by 13 to 17%), a longer transit time and
a lower beta, which lower the follower's gain and the tank's resistance. The
supply moves IC2, because the ``iref_ef`` node sits at VBE plus the DC drop
under Q2 plus R_B2's base current drop, and at 1.08 V the DAC's output PMOS
runs out of headroom. The corners that miss are those where the band sits at
one edge while the peak gain is low (slow HBT) or where the peak sits at
29.7 GHz (fast HBT), so re-centring only trades one edge against the other.

Attempt 1
---------

The first cut (commit 04ca536): L_C1 0.62 nH, L_E1 0.51 nH, L_E2 0.77 nH,
C_DC 1 pF, C_IN 0.58 pF, R_S 42 ohm, four Q2 units at 2.2 mA, R_O 12 ohm,
C_OUT 1.1 pF. S21 from 26 to 30 GHz was 11.76 dB (tt), 8.44 dB (slow_hot),
9.34 dB (slow_cold), 13.18 dB (fast_cold), 10.12 dB (slow_cold_hv), 13.52 dB
(fast_hot_lv), 9.44 dB (slowhbt_fastrc_cold), 8.63 dB (slowhbt_fastrc_hot),
13.06 dB (fasthbt_slowrc_cold) and 13.33 dB (fasthbt_slowrc_hot). These runs
used the bias files as they stood on disk, with the noise source at 290 K.

Attempt 2
---------

The tank was re-centred to 28.6 GHz at tt and the follower's load on it cut.
Three Q2 units at 3.5 mA raise fT and cut the tank capacitance, so L_C1 became
0.554 nH. R_S fell to 10.9 ohm and L_E2 grew to 1.26 nH, whose inductive load
keeps the follower's input resistance positive, and R_O fell to 8.7 ohm. The
values came from a scratch Nelder-Mead search over L_E1, L_C1, L_E2, C_IN,
R_S, R_O, C_OUT, C_DC, C_B1 and IC2, scored on copies of the sparam and noise
benches at the four sign-off corners, with C_DC 1 pF, L_E1 0.85 nH and C_OUT
1.17 pF. S21 became 13.11 dB (tt), 11.43 dB (slow_hot), 12.81 dB (slow_cold),
12.05 dB (fast_cold), 13.49 dB (slow_cold_hv), 12.52 dB (fast_hot_lv), 12.90 dB
(slowhbt_fastrc_cold), 11.60 dB (slowhbt_fastrc_hot), 12.06 dB
(fasthbt_slowrc_cold) and 12.57 dB (fasthbt_slowrc_hot). The peak at tt rose
from 14.6 dB to 17.7 dB, but the spread of the peak between slow_hot and
fast_cold stayed near 4 dB (3.9 dB in the first cut, 4.4 dB after this
attempt).

Attempt 3
---------

C_DC fell to 0.3 pF and L_E1 to 0.5 nH for the noise figure (see the failure
note "Noise figure at 85 C"), and C_OUT grew to 2.5 pF to hold |delta| at
1 GHz. L_C1 was swept from 0.98 to 1.02 times 0.565 nH in scratch runs, and
0.554 nH balanced the slow_hot and fast_cold edges best. S21 became 12.81 dB
(tt), 11.43 dB (slow_hot), 12.83 dB (slow_cold), 11.69 dB (fast_cold),
13.39 dB (slow_cold_hv), 12.14 dB (fast_hot_lv), 12.92 dB (slowhbt_fastrc_cold),
11.60 dB (slowhbt_fastrc_hot), 11.94 dB (fasthbt_slowrc_cold) and 12.42 dB
(fasthbt_slowrc_hot). The noise match took up to 0.4 dB from the lower edge at
the fast corners.

Attempt 4
---------

A second scratch search kept the input network and moved L_C1, L_E2, C_IN,
R_S, R_O, R_Er2, C_B1 and C_OUT to raise the least S21 of tt, slow_hot,
fast_cold, slow_cold, slowhbt_fastrc_hot and fasthbt_slowrc_cold, with NF at
slow_hot, S11, K, |delta|, |S22| and power at tt held. It raised IC2 from 3.5
to 4.1 mA (R_Er2 874 ohm) and set L_C1 to 0.548 nH, L_E2 to 1.136 nH, C_IN to
0.69 pF, R_S to 10 ohm, R_O to 8.3 ohm, C_B1 to 1.6 pF and C_OUT to 2.45 pF.
S21 is now 12.76 dB (tt), 11.81 dB (slow_hot), 13.02 dB (slow_cold),
11.69 dB (fast_cold), 13.33 dB (slow_cold_hv), 12.09 dB (fast_hot_lv),
12.87 dB (slowhbt_fastrc_cold), 11.97 dB (slowhbt_fastrc_hot), 11.91 dB
(fasthbt_slowrc_cold) and 12.40 dB (fasthbt_slowrc_hot). The least value rose
by 0.26 dB for 0.66 mW at tt (6.11 mW, ``signoff sim signoff/etavolt.toml
trim --corner tt``). More IC2 does little at the slow corners, where the DAC's
output PMOS runs out of headroom and IC2 reaches only 2.4 to 2.8 mA.

On the extracted core
---------------------

The extraction adds about 35 fF on the tank side (tank 25 fF against an
estimate of 8, b2_in 15.5 fF against 6, b2 16 fF against 5). With the
inductors of attempt 4 the passband peaked at 23.6 GHz at tt. Every figure
below comes from ``signoff sim -j 1 --out DIR signoff/etavolt.toml sparam
--corner CORNER`` with ``layout = "build/layout/lna_core.gds"`` in force, on a
copy of the tree with that attempt's values and its layout rebuilt by ``make
layout``. S21 is the least value from 26 to 30 GHz.

Attempt 5
^^^^^^^^^

L_C1 alone was re-centred to 0.385 nH. S21 was 11.14 dB (tt), 8.10 dB
(slow_hot), 9.17 dB (slow_cold) and 10.30 dB (fast_cold). The peak was
15.1 dB at 28.05 GHz at tt and 12.9 dB at 27.2 GHz at slow_hot, so slow_hot
fell below 10 dB at 30 GHz and could not reach 10 dB at both edges at any
L_C1 from 0.37 to 0.40 nH (at best 9.72 dB at 26 GHz with 9.05 dB at
30 GHz).

Attempt 6
^^^^^^^^^

The tank's load and the follower were worked one value at a time, with L_C1
re-centred each time. C_IN fell to 0.49 pF, the smallest at which the layout
still lands R_S's riser on C_IN's bottom plate, and L_C1 rose to 0.40 nH,
which left slow_hot at 8.00 dB. A grid of C_OUT from 0.34 to 2.45 pF and L_E2
from 0.6 to 1.4 nH at L_C1 0.395 nH moved slow_hot only between 8.26 and
8.46 dB. More IC2 did little: L_E2 of 0.7 nH, whose smaller DC resistance
gives the ``iref_ef`` node more headroom, raised IC2 at slow_hot from 2.66 to
2.85 mA and S21 there by 0.07 dB. R_O of 5 ohm raised the peak by 0.6 to
0.8 dB at every corner, and slow_hot reached 8.56 dB.

Attempt 7
^^^^^^^^^

R_S turned out to set how much of the follower's input and of the base bus
the tank sees. At L_C1 0.395 nH, 5 ohm moved the peak at tt from 28.15 to
26.3 GHz and 20 ohm moved it to 29.25 GHz. A larger R_S therefore lets L_C1
grow, and its loss flattens the passband. R_S was swept from 20 to 40 ohm, R_O
from 5 to 2.5 ohm, L_E2 from 0.7 to 1.4 nH, R_Er2 up to 1.07 kohm and L_C1
from 0.41 to 0.48 nH, with C_DC at 0.22 pF for the noise figure. The kept
values are R_S 26 ohm, R_O 2.5 ohm, L_E2 0.9 nH and L_C1 0.4145 nH. S21 is
11.11 dB (tt), 10.13 dB (slow_hot), 11.17 dB (slow_cold) and 10.18 dB
(fast_cold), and from 10.38 to 11.54 dB at the six crossings (see the RF
stages note, Extracted core). R_Er2 of 1.07 kohm gained about 0.1 dB but drew
7.33 mW at tt, above the specification's 7.2 mW. R_S drawn 8 um wide (25 ohm)
broke the kit's M1.b rule at (153.3, 7) and the project's Metal1 wide-space
rule in ``signoff run signoff/lna_core.toml``, so it is drawn 7.6 um wide.

The margin is small at both ends, because the peak still moves from 27.65 GHz
(14.0 dB, slow_hot) to 29.6 GHz (18.6 dB, fast_cold). The slow corners lose
at 30 GHz and the fast ones at 26 GHz, and a shift of L_C1 by 0.25% trades
about 0.07 dB between them.

What would close it
-------------------

The row needs 0.3 dB more at the worst corner, with a band that is wider or
moves less with the HBT corner. Within the block structure that is
not available: the tank's capacitance is about 56 fF, of which 19 fF are wire
loads, and the follower's loss from the tank to its emitter (4.0 dB at tt,
4.9 dB at slow_hot, from an AC run in a copy of the sparam deck) is set by its
output impedance, which holds the tank's
impedance times f/fT. A second
gain stage, or an output network of a different form that is tuned apart from
the tank, would be a change of the architecture and needs its own review.
