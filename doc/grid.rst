PVT grid
========

The sign-off corners hold the specification's limits. The architecture's
targets for the extracted core are tighter and hold over a grid of 27 points:
process (ss with worst-case HBT, rppd and MIM; tt; ff with best-case) by
supply (1.08, 1.2 and 1.32 V on VDD and VCC) by temperature (-20, 27 and
85 C). You run it with::

    make grid            # GRID_JOBS=3 by default, about 35 minutes on 8 cores

which runs the sparam and noise benches of ``bench/grid.toml`` at every point,
each after the production trim at 27 C and 1.2 V, and writes
``build/grid/grid.rst`` with ``python -m etavolt.grid report``. The record
exits non-zero when a point misses a target or has no figure.

.. list-table:: Targets on the extracted core
   :header-rows: 1

   * - Figure
     - Target
     - Specification's limit
   * - S21, least from 26 to 30 GHz
     - at least 11 dB
     - at least 10 dB
   * - NF at 28 GHz, noise bench
     - at most 4.8 dB
     - at most 5.0 dB
   * - S11, greatest from 26 to 30 GHz
     - at most -10 dB
     - at most -8 dB
   * - K, least from 1 to 60 GHz
     - at least 1.3
     - above 1
   * - abs(delta), greatest from 1 to 60 GHz
     - at most 0.9
     - below 1

IC2 is PTAT by design and is recorded at every point, not held to a window.
S22 is printed for its stretch row.

Record
------

.. list-table:: Extracted core over the PVT grid (make grid on commit b51c839, 2026-12-25)
   :header-rows: 1

   * - Process
     - VDD (V)
     - Temp (C)
     - IC1 (uA)
     - IC2 (uA)
     - S21 min (dB)
     - S11 max (dB)
     - K min
     - abs(delta) max
     - S22 max (dB)
     - NF (dB)
     - Misses
   * - ss
     - 1.08
     - -20
     - 408
     - 2328
     - 11.66
     - -14.55
     - 6.11
     - 0.833
     - -7.75
     - 3.93
     - none
   * - ss
     - 1.08
     - 27
     - 497
     - 2453
     - 11.78
     - -14.29
     - 5.96
     - 0.833
     - -7.65
     - 4.38
     - none
   * - ss
     - 1.08
     - 85
     - 607
     - 2540
     - 11.01
     - -14.25
     - 5.98
     - 0.833
     - -7.74
     - 4.92
     - nf_db 4.92
   * - ss
     - 1.2
     - -20
     - 426
     - 2807
     - 11.86
     - -13.78
     - 5.75
     - 0.834
     - -7.39
     - 3.89
     - none
   * - ss
     - 1.2
     - 27
     - 514
     - 3110
     - 12.03
     - -13.69
     - 5.56
     - 0.834
     - -7.15
     - 4.37
     - none
   * - ss
     - 1.2
     - 85
     - 622
     - 3253
     - 11.72
     - -13.75
     - 5.55
     - 0.834
     - -7.16
     - 4.92
     - nf_db 4.92
   * - ss
     - 1.32
     - -20
     - 439
     - 2924
     - 11.88
     - -13.27
     - 5.56
     - 0.834
     - -7.33
     - 3.85
     - none
   * - ss
     - 1.32
     - 27
     - 526
     - 3259
     - 12.04
     - -13.26
     - 5.37
     - 0.835
     - -7.08
     - 4.34
     - none
   * - ss
     - 1.32
     - 85
     - 635
     - 3590
     - 12.09
     - -13.38
     - 5.34
     - 0.835
     - -6.97
     - 4.92
     - nf_db 4.92
   * - tt
     - 1.08
     - -20
     - 419
     - 2808
     - 11.32
     - -12.64
     - 4.71
     - 0.854
     - -6.13
     - 3.58
     - none
   * - tt
     - 1.08
     - 27
     - 512
     - 3098
     - 11.57
     - -12.33
     - 4.52
     - 0.854
     - -5.94
     - 4.01
     - none
   * - tt
     - 1.08
     - 85
     - 628
     - 3342
     - 11.78
     - -12.12
     - 4.41
     - 0.854
     - -5.85
     - 4.51
     - none
   * - tt
     - 1.2
     - -20
     - 437
     - 3181
     - 11.46
     - -12.06
     - 4.45
     - 0.855
     - -5.90
     - 3.54
     - none
   * - tt
     - 1.2
     - 27
     - 529
     - 3606
     - 11.71
     - -11.88
     - 4.22
     - 0.855
     - -5.63
     - 3.98
     - none
   * - tt
     - 1.2
     - 85
     - 644
     - 4011
     - 11.93
     - -11.77
     - 4.09
     - 0.855
     - -5.45
     - 4.50
     - none
   * - tt
     - 1.32
     - -20
     - 450
     - 3314
     - 11.47
     - -11.66
     - 4.31
     - 0.855
     - -5.84
     - 3.50
     - none
   * - tt
     - 1.32
     - 27
     - 541
     - 3732
     - 11.69
     - -11.56
     - 4.08
     - 0.855
     - -5.57
     - 3.95
     - none
   * - tt
     - 1.32
     - 85
     - 656
     - 4169
     - 11.89
     - -11.51
     - 3.96
     - 0.855
     - -5.40
     - 4.49
     - none
   * - ff
     - 1.08
     - -20
     - 414
     - 3206
     - 10.69
     - -11.54
     - 3.61
     - 0.875
     - -4.63
     - 3.34
     - s21_min_db 10.7
   * - ff
     - 1.08
     - 27
     - 507
     - 3684
     - 10.98
     - -11.22
     - 3.34
     - 0.875
     - -4.35
     - 3.75
     - s21_min_db 11
   * - ff
     - 1.08
     - 85
     - 624
     - 4148
     - 11.26
     - -10.97
     - 3.16
     - 0.876
     - -4.16
     - 4.22
     - none
   * - ff
     - 1.2
     - -20
     - 432
     - 3517
     - 10.80
     - -11.04
     - 3.43
     - 0.876
     - -4.46
     - 3.29
     - s21_min_db 10.8
   * - ff
     - 1.2
     - 27
     - 523
     - 4050
     - 11.06
     - -10.85
     - 3.16
     - 0.876
     - -4.17
     - 3.71
     - none
   * - ff
     - 1.2
     - 85
     - 639
     - 4612
     - 11.32
     - -10.69
     - 2.95
     - 0.876
     - -3.93
     - 4.20
     - none
   * - ff
     - 1.32
     - -20
     - 444
     - 3678
     - 10.84
     - -10.69
     - 3.30
     - 0.876
     - -4.37
     - 3.26
     - s21_min_db 10.8
   * - ff
     - 1.32
     - 27
     - 536
     - 4195
     - 11.05
     - -10.58
     - 3.04
     - 0.876
     - -4.09
     - 3.69
     - none
   * - ff
     - 1.32
     - 85
     - 652
     - 4746
     - 11.28
     - -10.47
     - 2.85
     - 0.876
     - -3.88
     - 4.18
     - none

Every point was run on 2026-12-25 on commit b51c839, with the top level's
wiring on the RF pins in the route fixture. Every point meets the
specification's limits. Seven points miss a target. S21 is 10.69 to 10.98 dB
against 11 dB at four ff points, where the 26 GHz edge binds (ff at -20 C and
1.08, 1.2 and 1.32 V, and at 1.08 V and 27 C), while the ss points hold at
least 11.01 dB at their 30 GHz edge. NF is 4.92 dB against 4.8 dB at the three
ss points at 85 C, under the specification's 5.0 dB. The failure note "S21
with the macro's wiring on the RF pins" gives the cause and the attempts, and
``signoff/pending`` lists both misses. S11 is at most -10.47 dB, K at least
2.85 and abs(delta) at most 0.876 at every point. IC2 runs from 2.33 mA (ss,
1.08 V, -20 C), the floor at which S21, NF and K still hold, to 4.75 mA (ff,
1.32 V, 85 C).

The grid was not run with mismatch samples. The crossings of process against
passives are in the crossings note.

Stability with and without the wiring
-------------------------------------

The core's sizes are centred on its extraction, so K is read there. The
schematic with no wiring (``signoff sim --schematic``, with the route
fixture's loads taken out) is the zero-wiring bound, and the extraction with
the core's own wiring but none of the top level's lies between the two. The
table gives K from the sparam bench's Touchstone files, printed by ``python -m
etavolt.grid k`` on runs of 2026-12-25 on commit b51c839: the extracted files
from ``signoff sim -j 6 signoff/etavolt.toml sparam noise`` at the four
corners, the other two from ``signoff sim --samples 0 [--schematic]
signoff/etavolt.toml sparam --corner tt,fast_cold`` on a scratch copy of
``bench/routes.sp`` with ``route_loads`` set to 0.

.. list-table::
   :header-rows: 1

   * - Run
     - Least K
     - At
     - K at 28 GHz
     - K at 35 GHz
     - K at 40 GHz
     - K at 60 GHz
   * - tt, extracted
     - 4.22
     - 28.70 GHz
     - 4.73
     - 25.2
     - 49
     - 117
   * - tt, core's wiring only
     - 3.29
     - 29.95 GHz
     - 6.92
     - 15.1
     - 34.2
     - 93.6
   * - tt, schematic
     - 2.24
     - 35.35 GHz
     - 66.5
     - 2.31
     - 10.7
     - 79.2
   * - fast_cold, extracted
     - 3.30
     - 29.75 GHz
     - 6.93
     - 19.2
     - 43.6
     - 117
   * - fast_cold, core's wiring only
     - 2.43
     - 31.15 GHz
     - 12.7
     - 9.81
     - 28.4
     - 91.2
   * - fast_cold, schematic
     - 0.777
     - 37.35 GHz
     - 116
     - 4.56
     - 3.99
     - 79.7

The drawn macro holds K above 3.2 at every corner and K above 2.8 at every
grid point, and the core with its own wiring alone stays above 2.4. With no
wiring at all the fast_cold schematic falls to 0.777 near 37 GHz, where the
tank, with seven Q1 units and none of its 8.85 fF of wiring, resonates and
its inductive side drives the follower's output resistance negative. Stability
therefore rests on the core's own drawn wiring, which the wiring rows of
``signoff/lna_core.toml`` bound from above but not from below. K between the
core's wiring and none was not run.

Crossings
---------

The short benches were run again at the six crossings of process against
passives on commit 10e9970 (crossings note). Every specification row and the
S21 target hold there (11.10 dB least), and NF misses its 4.8 dB target at
slowhbt_fastrc_hot (4.87 dB).
