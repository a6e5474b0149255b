Drawn core
==========

``lna_core`` (the input stage ``cb_stage`` and the output stage ``ef_stage``)
is drawn by ``layout/lna_core.py``, one KLayout script that places the kit's
npn13G2 cell from ``sg13g2_pr.gds`` and the kit's rppd and cap_cmim PCells,
wires them with plain boxes and vias, and labels every port on metal in the
top cell. You draw it with::

    make layout          # PYTHON_EXE must be a Python with the klayout module
    make layout-png      # also writes doc/lna_core_layout.png

which writes ``build/layout/lna_core.gds``. The script reads every unit count
and size from the instance lines of ``design/cb_stage.sp`` and
``design/ef_stage.sp`` (npn13G2 units, rppd w and l, cap_cmim w and l), so a
change of sizes in a schematic is drawn by the next ``make layout``. It stops
with an error that names the line where an instance cannot be parsed, a
device that the floorplan draws is missing or one it has no place for is
present, a unit has an Nx other than 1, a schematic rppd is already bent, or
a new size no longer fits the floorplan (two parts would overlap, or a feed
would miss its capacitor). ``tests/test_layout_sizes.py`` draws the committed
sizes and a smaller C_OUT, and checks that an unreadable size, a missing
device, a unit of another size, a bent rppd or another model stops the script
with its error and no GDS. Like the rules tests, it needs ``PYTHON_EXE``.

The floorplan was drawn again with each of these changes to
``ef_stage`` and passed DRC and LVS (``signoff run signoff/lna_core.toml
--only lvs,drc`` in a copy of the project): C_OUT of 25 um, R_Er2 halved and
doubled, R_O of 40 um and 120 um and 1 um long, R_S of 12 um and 1 um long,
R_E2 of 20 um, R_B2 halved and doubled, R_BR2 halved and doubled, C_IN of
12 um and 25 um, C_F2 of 35 um and C_VDD of 25 um.

.. image:: lna_core_layout.png
   :width: 100%

Floorplan
---------

The input row holds Q1's eight units side by side at a pitch of 4.9 um, the
least pitch at which the kit's DRC deck passes three npn13G2 cells in a row
(their substrate rings overlap, and at 4.895 um pSD.b and pSD.l fail). Qr1's
four units stand two at each end of the row, in the same orientation. The trim
sets IC1 on the tester against the VCC current, so it removes the mirror's
static ratio error, including any that a gradient along the row puts between
Q1 and Qr1. The mirror therefore needs only symmetry about Q1's centre, and
with Qr1 out of the middle the row over Q1 is 34.3 um long instead of the 84 um
of the interleaved row that the first drawing used.

Above the row, each Q1 collector rises on one via of each level, on the
least pads, to the tank strap, which runs on TopMetal1 (1.64 um wide) straight
over the collectors. The strap's lower edge stays 0.11 um beyond the emitter
pads, so emit1 is nowhere under it, and no other net runs beside it. It ends
in a short rise into the top plate of C_IN, which sits over the right end of
the row. The tank port is labelled on the strap.

Q1's emitters are joined by a Metal2 strap across the cell's emitter pads.
Left of Q1 the strap steps up to Metal4 to pass over the left Qr1 units to the
bottom plate of C_DC, which carries ``rfin`` on its top plate and a TopMetal2
landing for the bump.

Below the row the Metal2 base bus joins Q1's bases, and C_B1 stands directly
under the middle of Q1 on a short TopMetal1 drop from that bus. The Qr1 bases
share a Metal1 bus below it, and the Qr1 collectors of each pair are joined
and dropped on Metal3, between the two units, to the iref_cb bus on Metal4.
Each Qr1 unit has its own R_Er1 directly below it, fed on Metal3. R_E1 lies on
its side in the gap between the left R_Er1 pair and C_B1, its ground end on
the tie strip and its foot (``efoot``) carried on Metal2 to C_F1 under C_DC.
R_B1 hangs in the gap on the other side of C_B1, R_BR1 beyond the right end of
the row, and C_REF1 under the left Qr1 pair on a TopMetal1 drop from the
iref_cb bus.

The follower stands right of C_IN as a column, turned so that Q2's bases face
C_IN. C_IN's Metal5 bottom plate feeds R_S, drawn as parallel stripes of at
most 4 um turned on their side, through one via of each level. R_S joins a
thin Metal1 strap on Q2's bases, so the follower's base side is C_IN's bottom
plate, R_S and that strap. Q2's emitters are joined by a Metal2 strap over the
column to R_O above it. R_O is drawn as parallel stripes of at most 10 um
stacked over each other, so that like ends of neighbouring stripes share one
Metal1 bar. The e2 bars join a strap on the left, the emit bars a strap on the
right, and a single via column takes emit to C_OUT's top plate on TopMetal1.
``rfout`` is C_OUT's bottom plate, with a TopMetal2 landing. C_OUT is held up
to 8 um above C_VDD, because their top plates couple emit to vdd along their
facing edges.

Qr2 sits under the column with R_Er2 on its side to the right, R_BR2 folded
under it and R_B2 hanging from R_S's base end. C_REF2 is under R_B2, C_VDD is
fed from Q2's collector strap on a TopMetal1 bridge, and R_E2's stripes stand
under C_VDD with their feet joined on TopMetal1 to C_F2 below.

P+ substrate ties run under the input row, beside the follower column and above
R_E2, and a ring runs down the left side and along the bottom. The bottom ring
carries a TopMetal2 ground bar 8 um wide for the ground bump, and the bottom
plates of C_B1, C_F1, C_REF1, C_REF2, C_VDD and C_F2 reach the ring or a tie on
Metal5 straps.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer of the label
     - Drawn on
   * - rfin
     - TopMetal1
     - C_DC's top plate, with a TopMetal2 landing
   * - emit1
     - Metal4
     - emitter strap beside C_DC
   * - efoot
     - Metal1
     - R_E1's foot, joined to C_F1's top plate
   * - tank
     - TopMetal1
     - tank strap over Q1's collectors
   * - emit
     - TopMetal1
     - R_O's output, joined to C_OUT's top plate
   * - efoot2
     - Metal1
     - R_E2's feet, joined to C_F2's top plate
   * - rfout
     - Metal5
     - C_OUT's bottom plate, with a TopMetal2 landing
   * - iref_cb
     - Metal1
     - left Qr1 pair's collectors
   * - iref_ef
     - Metal1
     - Qr2's collector
   * - vdd
     - Metal1
     - Q2's collector strap
   * - vss
     - Metal1
     - tie ring, with the TopMetal2 ground bar

Checks
------

``signoff/lna_core.toml`` (kind analog) runs the kit's KLayout DRC deck, LVS
by Magic and netgen, capacitance extraction by Magic, and three benches of the
project's own on the extracted core. You run it from the project's root after
``make layout``::

    signoff run -j 2 signoff/lna_core.toml

LVS compares the drawing with ``design/lna_core.sp``, ``design/cb_stage.sp``
and ``design/ef_stage.sp``. The stage schematics carry no estimated wire loads,
because LVS refuses ideal capacitors and the extraction gives those loads.

The rules bench
~~~~~~~~~~~~~~~

``layout/rules.py`` measures two of the kit's rules on the drawn GDS, apart
from the kit's deck:

- LU.b: every part of an N+ area outside a well must lie within 20 um of a
  contacted substrate tie. The script samples each N+ area on a grid and
  prints the greatest distance (``lub_max_um``).
- Wide-metal spacing: beside a line wider than 0.3 um on Metal1, or wider than
  0.39 um on Metal2 to Metal5, the space must be at least 0.22 um (Metal1) or
  0.24 um (Metal2 to Metal5) where the lines run side by side for more than
  1 um, and 0.6 um where the width and the run both exceed 10 um. On TopMetal2
  the space beside a line wider than 5 um is at least 5 um over a run above
  50 um. The script prints the count of spaces under these bounds
  (``m1_faults``, ``mn_faults``, ``tm2_faults``) and the least space found
  beside wide metal in each group.

It fails when the file cannot be read, a layer is missing, no N+ area or no
wide line of a group is found, or the extracted netlist holds a different
number of npn13G2 than the drawing. Its tests in ``tests/test_layout_rules.py``
build small layouts with known answers at run time and need ``PYTHON_EXE``,
like the script.

The parasitics bench
~~~~~~~~~~~~~~~~~~~~

``python -m etavolt.parasitics`` reads the flat extracted netlist that signoff
hands it (``$SIGNOFF_NETLIST``) and prints the wiring capacitance at each RF
node in fF. A node's figure is the sum of every capacitor line of the
``lna_core`` subcircuit with at least one end on the node's nets, to ground
and to other nets, each counted once. The cap_cmim and other device instances
are not counted. Note that Magic gives each MIM's plates their own capacitance
to the substrate and to each other as wiring, so C_IN's bottom plate and top
plate count on their nodes.

.. list-table:: Nodes of the parasitics bench
   :header-rows: 1

   * - Figure
     - Nets in the extracted netlist
     - Budget
   * - ``tank_ff``
     - tank
     - at most 10 fF (row ``tank_wiring``)
   * - ``follower_base_ff``
     - xef_b2_in and xef_b2, from C_IN's bottom plate through R_S to Q2's bases
     - at most 8 fF (row ``follower_base_wiring``)
   * - ``follower_output_ff``
     - xef_e2 and emit, Q2's emitters on both sides of R_O
     - at most 25 fF (row ``follower_output_wiring``)
   * - ``emit1_ff``, ``rfin_ff``, ``rfout_ff``
     - emit1, rfin, rfout
     - printed

The bench fails, printing no figure, when the netlist is missing or empty,
holds no ``lna_core`` subcircuit or no capacitor, has a capacitor line it
cannot read, lacks one of the nets, or has a node that no capacitor touches.
Its tests are in ``tests/test_parasitics.py``, on the netlist with known sums
in ``tests/cases/parasitics_core.spice``.

The planted fault
~~~~~~~~~~~~~~~~~

``tests/faults/emitter_strap_short.patch`` ends the Metal2 strap on Q1's
emitters 1.4 um before the centre of the last Q1 unit, so that unit's emitter
pad is left off ``emit1``. The ``[[fault]]`` entry rebuilds the drawing with
``make layout`` in a copy of the project and expects LVS to fail.

Results
-------

Every figure in this section comes from one run of ``signoff run -j 2
signoff/lna_core.toml`` after ``make layout`` on 2026-12-24, on commit
c64a2a0 (15 npn13G2 units, 179.1 by 138.5 um, 24,802 um2 of device area as
LVS counts it, against 263.7 by 117.2 um and 30,901 um2 for the interleaved
drawing of commit 3a02632). The run ended SIGNOFF PASS.

.. list-table:: Checks
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation (density and antenna rules not run)
   * - LVS
     - match
   * - Extraction
     - 239.0 fF of wiring capacitance, no resistance (parasitics "c")
   * - Planted fault
     - caught by LVS

.. list-table:: Rules bench (``rules``, no corners)
   :header-rows: 1

   * - Figure
     - Limit
     - Drawn core
   * - ``lub_max_um``, greatest distance to a substrate tie
     - at most 20 um
     - 10.91 um
   * - ``m1_faults`` (least space beside wide Metal1)
     - 0
     - 0
   * - ``mn_faults`` (least space beside wide Metal2 to Metal5)
     - 0
     - 0
   * - ``tm2_faults``
     - 0
     - 0

.. list-table:: Wiring per node (``parasitics``, no corners)
   :header-rows: 1

   * - Node
     - Budget
     - Drawn core
     - Interleaved drawing
   * - tank
     - at most 10 fF
     - 9.81 fF
     - 24.08 fF
   * - follower's base side (b2_in, b2)
     - at most 8 fF
     - 7.45 fF
     - 21.15 fF
   * - follower's output (e2, emit)
     - at most 25 fF
     - 24.70 fF
     - 95.72 fF
   * - emit1
     - printed
     - 12.28 fF
     - 18.84 fF
   * - rfin
     - printed
     - 3.33 fF
     - 3.35 fF
   * - rfout
     - printed
     - 30.72 fF
     - 27.59 fF

The last column is the same bench run on the extraction of the interleaved
drawing. The first compact drawing, with the follower of that time (C_IN of
18 um, R_S of 7.6 um, R_O of 80 um), missed all three budgets (11.40, 11.54
and 34.87 fF, see the failure note on the wiring budgets). The re-sized
follower (C_IN of 10 um, R_S of 5.6 um, R_O of 27 um) put less metal on both
sides, and C_E2 (9 um) was added under C_OUT, right of C_VDD, with its top
plate joined to C_OUT's and its bottom plate to C_VDD's.

The core gain bench (``layout/core_gain.sp``) drives the extracted core alone
with the bench inductors of ``bench/dut.sp`` (L_E1 0.5 nH, L_C1 0.682 nH,
L_E2 0.2 nH), the pad and bump models, 50 ohm ports, and fixed reference
currents of 105 uA and 310 uA, near the trim DAC's output at its nominal code
0111. Its row, ``core_peak_gain``, asks only that the extracted core still
amplify in the band. The S21 rows of the specification are judged on the
whole LNA in ``signoff/etavolt.toml``.

.. list-table:: Core gain bench (``core_gain``)
   :header-rows: 1

   * - Corner
     - Peak S21
     - At
     - S21 at 28 GHz
     - IC1
     - IC2
   * - tt
     - 16.84 dB
     - 28.5 GHz
     - 16.46 dB
     - 529 uA
     - 3786 uA
   * - slow_hot
     - 13.40 dB
     - 27.5 GHz
     - 13.13 dB
     - 518 uA
     - 3268 uA
   * - fast_cold
     - 19.84 dB
     - 30 GHz
     - 16.65 dB
     - 534 uA
     - 4469 uA

IC2 is higher here than in the whole LNA, because the fixed 310 uA does not
sag with the DAC's iref_ef output.

Not checked
-----------

The kit's density and antenna rules are not run, and the extraction holds no
wire resistance or inductance. R_O's stripes are fed from one side along
10 um of Metal1, and the collector and emitter straps of the follower are
single thin lines, so their series resistance and the current density of the
follower's straps (IC2 of 3.5 mA at tt) have not been checked against the
kit's limits.
