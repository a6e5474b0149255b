PVT grid
========

The sign-off corners hold the specification's limits. The architecture's
targets for the extracted core are tighter and hold over a grid of 27 points:
process (ss with worst-case HBT, rppd and MIM; tt; ff with best-case) by
supply (1.08, 1.2 and 1.32 V on VDD and VCC) by temperature (-20, 27 and
85 C). You run it with::

    make grid            # GRID_JOBS=3 by default, about 15 minutes on 8 cores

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

.. list-table:: Extracted core over the PVT grid (make grid on commit c64a2a0, 2026-12-24)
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
     - 422
     - 2353
     - 12.04
     - -14.21
     - 5.94
     - 0.833
     - -7.41
     - 3.79
     - none
   * - ss
     - 1.08
     - 27
     - 512
     - 2469
     - 11.36
     - -14.11
     - 5.84
     - 0.833
     - -7.34
     - 4.25
     - none
   * - ss
     - 1.08
     - 85
     - 621
     - 2550
     - 10.46
     - -14.26
     - 5.91
     - 0.832
     - -7.46
     - 4.79
     - s21_min_db 10.5
   * - ss
     - 1.2
     - -20
     - 440
     - 2871
     - 12.63
     - -13.49
     - 5.59
     - 0.834
     - -7.05
     - 3.75
     - none
   * - ss
     - 1.2
     - 27
     - 528
     - 3156
     - 12.05
     - -13.53
     - 5.43
     - 0.834
     - -6.85
     - 4.23
     - none
   * - ss
     - 1.2
     - 85
     - 636
     - 3274
     - 11.17
     - -13.76
     - 5.47
     - 0.834
     - -6.91
     - 4.79
     - none
   * - ss
     - 1.32
     - -20
     - 453
     - 2992
     - 12.65
     - -13.00
     - 5.38
     - 0.834
     - -6.98
     - 3.71
     - none
   * - ss
     - 1.32
     - 27
     - 541
     - 3318
     - 12.46
     - -13.10
     - 5.24
     - 0.835
     - -6.77
     - 4.21
     - none
   * - ss
     - 1.32
     - 85
     - 648
     - 3635
     - 11.63
     - -13.37
     - 5.24
     - 0.835
     - -6.70
     - 4.79
     - none
   * - tt
     - 1.08
     - -20
     - 410
     - 2761
     - 11.84
     - -13.26
     - 4.58
     - 0.853
     - -5.94
     - 3.53
     - none
   * - tt
     - 1.08
     - 27
     - 498
     - 3054
     - 12.07
     - -13.00
     - 4.40
     - 0.854
     - -5.72
     - 3.96
     - none
   * - tt
     - 1.08
     - 85
     - 607
     - 3301
     - 12.23
     - -12.89
     - 4.35
     - 0.854
     - -5.63
     - 4.47
     - none
   * - tt
     - 1.2
     - -20
     - 426
     - 3105
     - 11.95
     - -12.64
     - 4.33
     - 0.854
     - -5.73
     - 3.48
     - none
   * - tt
     - 1.2
     - 27
     - 514
     - 3516
     - 12.16
     - -12.54
     - 4.17
     - 0.855
     - -5.49
     - 3.93
     - none
   * - tt
     - 1.2
     - 85
     - 621
     - 3913
     - 12.35
     - -12.53
     - 4.05
     - 0.855
     - -5.30
     - 4.46
     - none
   * - tt
     - 1.32
     - -20
     - 439
     - 3234
     - 11.95
     - -12.23
     - 4.18
     - 0.854
     - -5.68
     - 3.45
     - none
   * - tt
     - 1.32
     - 27
     - 526
     - 3636
     - 12.14
     - -12.19
     - 3.99
     - 0.855
     - -5.42
     - 3.90
     - none
   * - tt
     - 1.32
     - 85
     - 633
     - 4053
     - 12.29
     - -12.24
     - 3.91
     - 0.855
     - -5.25
     - 4.44
     - none
   * - ff
     - 1.08
     - -20
     - 409
     - 3150
     - 11.11
     - -12.05
     - 3.42
     - 0.875
     - -4.53
     - 3.28
     - none
   * - ff
     - 1.08
     - 27
     - 497
     - 3618
     - 11.39
     - -11.79
     - 3.19
     - 0.875
     - -4.26
     - 3.69
     - none
   * - ff
     - 1.08
     - 85
     - 608
     - 4075
     - 11.64
     - -11.60
     - 3.07
     - 0.875
     - -4.10
     - 4.17
     - none
   * - ff
     - 1.2
     - -20
     - 425
     - 3447
     - 11.20
     - -11.53
     - 3.23
     - 0.875
     - -4.37
     - 3.23
     - none
   * - ff
     - 1.2
     - 27
     - 513
     - 3957
     - 11.44
     - -11.40
     - 3.01
     - 0.876
     - -4.09
     - 3.66
     - none
   * - ff
     - 1.2
     - 85
     - 622
     - 4493
     - 11.68
     - -11.31
     - 2.86
     - 0.876
     - -3.89
     - 4.15
     - none
   * - ff
     - 1.32
     - -20
     - 438
     - 3605
     - 11.22
     - -11.18
     - 3.11
     - 0.876
     - -4.29
     - 3.20
     - none
   * - ff
     - 1.32
     - 27
     - 525
     - 4099
     - 11.42
     - -11.12
     - 2.90
     - 0.876
     - -4.03
     - 3.63
     - none
   * - ff
     - 1.32
     - 85
     - 634
     - 4622
     - 11.62
     - -11.08
     - 2.75
     - 0.876
     - -3.83
     - 4.13
     - none

Every point was run on 2026-12-24 on commit c64a2a0. One point misses a
target: S21 at ss, 1.08 V, 85 C (the slow_hot corner) is 10.46 dB at 30 GHz,
against 11 dB, while it meets the specification's 10 dB. The failure note "S21
target on the compact core" gives the cause and the attempts, and
``signoff/pending`` lists the miss. NF is at most 4.79 dB (ss, 1.2 V, 85 C),
S11 at most -11.08 dB, K at least 2.75 and abs(delta) at most 0.876 at every
point. IC2 runs from 2.35 mA (ss, 1.08 V, -20 C), the floor at which S21, NF
and K still hold, to 4.62 mA (ff, 1.32 V, 85 C).

The grid was not run with mismatch samples. The crossings of process against
passives are in the crossings note.

Stability with and without the wiring
-------------------------------------

The core's sizes are centred on its extraction, so K is read there. The
schematic with no wiring (``signoff sim --schematic``) is the zero-wiring
bound. The table gives K from the sparam bench's Touchstone files, printed by
``python -m etavolt.grid k SCHEMATIC EXTRACTED`` on runs of 2026-12-24 on
commit c64a2a0 (the extracted files from ``signoff run -j 8
signoff/etavolt.toml``, the schematic ones from ``signoff sim --samples 0
--schematic signoff/etavolt.toml sparam --corner CORNER``).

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
     - 4.17
     - 28.40 GHz
     - 4.34
     - 24.7
     - 46.6
     - 109
   * - tt, schematic
     - 3.46
     - 33.40 GHz
     - 41
     - 5.08
     - 22.3
     - 104
   * - fast_cold, extracted
     - 3.11
     - 29.55 GHz
     - 5.68
     - 18.0
     - 39.7
     - 105
   * - fast_cold, schematic
     - 1.89
     - 35.30 GHz
     - 75.3
     - 1.97
     - 12.7
     - 105

The drawn core of commit 3a02632 had K of -2.5 at 39.7 GHz on the schematic at
tt. R_O of 7.3 ohm and two Q2 units keep the schematic's K above 1.3 at both
corners, so the core is stable with any wiring between none and the drawn
amount.

Crossings
---------

The short benches were run again at the six crossings of process against
passives on the same commit (crossings note). Every RF row and target holds
there but S21's 11 dB target at slowhbt_fastrc_hot (10.68 dB).
