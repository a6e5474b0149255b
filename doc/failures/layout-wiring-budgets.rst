Wiring budgets of the compact core
==================================

The compact drawing misses all three wiring rows of ``signoff/lna_core.toml``:
at most 10 fF on the tank, 8 fF on the follower's base side behind C_IN and
25 fF on the follower's output node. Each attempt below was measured with::

    make layout
    signoff extract signoff/lna_core.toml
    build/venv/bin/python -m etavolt.parasitics --netlist build/extracted/lna_core.spice

on the commit named, and the last one also by the ``parasitics`` bench in
``signoff run -j 2 signoff/lna_core.toml``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Tank
     - Base side
     - Output node
   * - Interleaved drawing (commit 3a02632), for reference
     - 24.08 fF
     - 21.15 fF
     - 95.72 fF
   * - 1. Qr1 at both ends, pitch 6.7 um, tank strap on TopMetal1 fed by one
       via column on 0.5 um pads per collector, C_IN over the row's right
       end, emit1 on Metal2, R_S fed by one via column, R_O as a stack of
       stripes (commit c964690)
     - 13.28 fF
     - 12.52 fF
     - 35.83 fF
   * - 2. Pitch 4.9 um, the least that DRC passes, with R_E1 turned on its
       side beside C_B1 (commit 9948864)
     - 12.03 fF
     - 12.01 fF
     - 35.43 fF
   * - 3. Via pads cut to the least area (0.38 um), the tank vias raised to
       1.7 um, thin straps on R_S and Q2's bases, C_OUT held 8 um from C_VDD
       (the drawing as committed with this note)
     - 11.40 fF
     - 11.54 fF
     - 34.87 fF

Cause
-----

What is left is set mostly by the devices, not by the wiring between them.
The shares below are from the extracted netlist of attempt 3, and the
estimates from the per-area and per-edge coefficients of the kit's Magic
extraction.

- Tank: 1.73 fF couples to emit1 and 0.62 fF to Q1's base, most of it inside
  the npn13G2 cells. C_IN's top plate faces its bottom plate with 1.53 fF.
  Of the 7.32 fF to ground, the TopMetal1 strap over 34.3 um of collectors
  takes about 3.1 fF (TopMetal1 must be 1.64 um wide, and its edges cost
  37 aF/um), the eight via columns about 2.4 fF and the cells' own collector
  metal about 1.5 fF.
- Base side: C_IN's Metal5 bottom plate has about 4.7 fF to the substrate and
  1.53 fF to the tank, which leaves about 1.8 fF of the budget for R_S's
  heads (7.6 um of rppd head on each side, about 1 fF each), the strap on
  Q2's bases and R_B2's head.
- Output node: R_O is 80 um wide, so its heads are 80 um long on each side.
  They face each other across 0.5 um of resistor (4.65 fF between e2 and
  emit) and carry most of the 21.06 fF to ground. C_OUT's top plate couples
  4.49 fF to rfout.

Fix
---

None in the floorplan: attempt 3 gives each node the least metal that joins
its devices. The rows stay open with the figures of attempt 3. They close
only with smaller devices on the nodes: a narrower R_O or R_S, a smaller C_IN
or C_OUT, or fewer Q1 units, which are choices of the stage schematics.

Later
-----

The follower's re-centred sizes met all three budgets on the same floorplan:
C_IN of 10 um put less Metal5 behind C_IN, R_S of 5.6 um and R_O of 27 um
left less metal on their nodes. ``signoff run -j 2 signoff/lna_core.toml`` on
commit c64a2a0 printed 9.81 fF on the tank, 7.45 fF behind C_IN and 24.70 fF
on the follower's output node, and ended SIGNOFF PASS.
