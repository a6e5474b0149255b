S21 with the macro's wiring on the RF pins
==========================================

Failure
-------

The benches of ``signoff/etavolt.toml`` simulate lna_core's extraction
inside the top level's schematic, and the route fixture (``bench/routes.sp``)
loaded only the top level's bias routes. The wiring that the macro adds on
the RF pins, 6.4 fF on rfin, 4.1 fF on emit1, 2.9 fF on efoot, 3.8 fF on the
tank, 0.4 fF on emit, 9.3 fF on efoot2 and 5.7 fF on rfout (``make
route-loads``), was judged only by the macro's own rows, on a netlist that
held Q1 as one Nx=8 device (failure note "Parallel npn13G2 units extracted as
one device"). With those loads in the fixture, the least S21 from 26 to
30 GHz was 12.46 dB at tt, 9.41 dB at slow_cold, 8.13 dB at slow_hot and
13.25 dB at fast_cold, and 8.14 to 8.73 dB over the five mismatch samples at
slow_hot (``signoff sim -j 8 signoff/etavolt.toml sparam`` at the four
corners on commit 03c1f79, 2026-12-25).

Cause
-----

The 3.8 fF on the tank alone moves the band down by about a gigahertz,
because the tank holds about 50 fF at slow_hot and the 30 GHz edge sits on its
upper skirt. With only the tank's load taken out of the fixture, S21 at
slow_hot read 10.27 dB (``--at rl_tank=0`` on a scratch copy of the fixture
whose loads were parameters); the other six loads cost about 0.1 dB. The tank
pin's route runs 51.5 um on TopMetal2 from C_IN's top plate to the macro's top
edge, because C_OUT and C_VDD set the core's height above the row.

Attempts
--------

Each attempt was run with ``signoff sim --samples 0 signoff/etavolt.toml
sparam --corner slow_hot,fast_cold`` on scratch copies of ``bench/dut.sp``
whose inductors were parameters, swept with ``--at``.

1. L_C1 re-centred alone. 0.62 nH gave 10.28 dB at slow_hot and 10.37 dB at
   fast_cold, and no value held both edges above about 10.4 dB. L_E2 from
   0.23 to 0.29 nH moved the two edges against each other by less than
   0.3 dB. L_E1 from 0.4 to 0.6 nH moved neither by more than 0.4 dB.
2. The follower probed with bench elements in parallel with its own parts.
   Halving R_O gained 0.3 dB at slow_hot and 0.6 dB at fast_cold, halving R_S
   0.25 and 0.1 dB, and more shunt capacitance at emit traded the edges. Both
   resistors are held by the zero-wiring stability bound and by the wiring
   budgets of the follower's nodes (RF stages note), so neither was taken.
3. Q1 of seven units, simulated on a copy of the extraction with one unit's
   instance taken out and a schematic to match. With L_C1 at 0.645 nH every
   point of the PVT grid held at least 10.22 dB, and with 0.65 nH NF at
   slow_hot was 4.90 dB against 4.92 dB for eight units re-centred at
   0.61 nH.

Fix
---

Q1 is drawn as seven units, R_Er1 grows to 3.47 kohm so that code 0111 stays
nominal, and L_C1 is re-centred at 0.665 nH on the redrawn macro's wiring.
The shorter row also takes 1 fF off the tank's own wiring (8.85 fF). The
route fixture keeps the top level's wiring on all seven RF pins, so every row
of ``signoff/etavolt.toml`` sees it. On commit b51c839 the least S21 from 26
to 30 GHz is 11.72, 11.66, 11.01 and 10.83 dB at tt, slow_cold, slow_hot and
fast_cold, at least 10.40 dB over the five-sample rows, and NF at slow_hot
4.92 dB (``signoff sim -j 6 signoff/etavolt.toml sparam noise`` at the four
corners). The tank's route to the macro's edge is unchanged.
