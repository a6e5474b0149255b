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

The input row holds Q1's seven units side by side at a pitch of 4.9 um, the
least pitch at which the kit's DRC deck passes three npn13G2 cells in a row
(their substrate rings overlap, and at 4.895 um pSD.b and pSD.l fail). Qr1's
four units stand two at each end of the row, in the same orientation, 6.51 um
from Q1's end units, because R_E1 and R_B1 need that much room beside C_B1
under the row. The script works the spacing out from their sizes. The trim
sets IC1 on the tester against the VCC current, so it removes the mirror's
static ratio error, including any that a gradient along the row puts between
Q1 and Qr1. The mirror therefore needs only symmetry about Q1's centre, and
with Qr1 out of the middle the row over Q1 is 29.4 um long instead of the 84 um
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
number of npn13G2 emitters (Nx counted) or MOS fingers (ng counted) than the
drawing. A metal named with ``--without`` must be absent, and its spacing
group then counts no faults.

With ``--netlist`` the script also counts the npn13G2 devices by Nx. In the
drawing the kit's ``npn13G2`` cell is one device of Nx = 1 and a static copy
``npn13G2_nxN`` one of Nx = N, either with a ``$N`` suffix where a parent
layout holds two copies. In the netlist every device line counts once at its
nx. The script prints both counts and the number of devices by which they
differ, summed over every Nx (``npn_form_faults``), and fails on an nx that
is no whole number. Equal emitter counts are not enough, because the kit's
model of one Nx = 8 device is not that of eight unit cells (failure note
"Parallel npn13G2 units simulated as one device"). The row ``npn_forms``
bounds the figure at 0 in every configuration whose rules bench reads the
netlist: ``lna_core``, ``bias_ptat``, ``trim_dac`` and ``etavolt_lna``.

.. list-table:: npn13G2 devices by Nx, drawn and simulated
   :header-rows: 1

   * - Configuration
     - Drawn and simulated
     - ``npn_form_faults``
   * - ``lna_core``
     - 14 of Nx 1
     - 0
   * - ``bias_ptat``
     - 24 of Nx 1, 16 of Nx 8
     - 0
   * - ``trim_dac``
     - none
     - 0
   * - ``etavolt_lna``
     - 38 of Nx 1, 16 of Nx 8
     - 0

The figures come from ``signoff run`` of ``signoff/lna_core.toml`` and
``signoff/etavolt_lna.toml`` on commit 10e9970 and of
``signoff/bias_ptat.toml`` and the rules bench of ``signoff/trim_dac.toml`` on
commit 7bcbfac (the bias core and the DAC have not changed since), each after
``make merged``.

The tests in ``tests/test_layout_rules.py`` build small layouts with known
answers at run time and need ``PYTHON_EXE``, like the script.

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

Every figure in this section comes from one run of ``signoff run -v -j 1
signoff/lna_core.toml`` after ``make merged`` on 2026-12-25, on commit
10e9970 (14 npn13G2 units, 177.4 by 138.5 um, 24,569 um2 of device area as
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
     - 237.3 fF of wiring capacitance, no resistance (parasitics "c")
   * - Planted fault
     - caught by LVS

.. list-table:: Rules bench (``rules``, no corners)
   :header-rows: 1

   * - Figure
     - Limit
     - Drawn core
   * - ``lub_max_um``, greatest distance to a substrate tie
     - at most 20 um
     - 10.89 um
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
     - 8.85 fF
     - 24.08 fF
   * - follower's base side (b2_in, b2)
     - at most 8 fF
     - 7.53 fF
     - 21.15 fF
   * - follower's output (e2, emit)
     - at most 25 fF
     - 24.70 fF
     - 95.72 fF
   * - emit1
     - printed
     - 11.41 fF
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
with the bench inductors of ``bench/dut.sp`` (L_E1 0.5 nH, L_C1 0.665 nH,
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
     - 17.74 dB
     - 30 GHz
     - 14.32 dB
     - 527 uA
     - 3786 uA
   * - slow_hot
     - 14.13 dB
     - 29 GHz
     - 13.62 dB
     - 514 uA
     - 3268 uA
   * - fast_cold
     - 20.86 dB
     - 31.5 GHz
     - 13.79 dB
     - 533 uA
     - 4469 uA

The bench holds none of the macro's wiring on the tank, so its band sits
about a gigahertz above the whole LNA's.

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

Bias core
=========

``bias_ptat`` is drawn by ``layout/bias_ptat.py`` in the same style: the
kit's npn13G2 cell for the unit side, a static copy of the kit's npn13G2
PCell at Nx = 8 for the eight-times side (named ``npn13G2_nx8``, so that the
rules bench can count its emitters), the kit's rppd and MOS PCells, plain
boxes and vias. It reads every count and size from ``design/bias_ptat.sp``
and stops with an error where the floorplan cannot draw them: unequal unit
counts on the two sides, counts that do not split evenly over the rows, an
npn of another Nx, a bent rppd, mirror devices of unequal size or of a finger
count that is no whole number of units. ``make layout`` writes
``build/layout/bias_ptat.gds``, 122.5 by 80.8 um.

.. image:: bias_ptat_layout.png
   :width: 100%

Floorplan and matching
----------------------

- The npn array. Four rows of ten cells: a dummy unit at each end and eight
  active cells, four of each side, in the order B A B A A B A B on the outer
  rows and A B A B B A B A on the inner rows, so that each side's centroid is
  the array's centre in both directions and a linear gradient along or across
  the array gives both sides the same mean. Each instance of the kit draws its
  own area error, so the pair's delta-VBE error falls with the square root of
  the 16 instances a side (the schematic's comment gives 1.8% sigma of IC1).
  A substrate tie runs under each row and a ring round the array, so every
  N+ area is within 3.4 um of a tie (LU.b, measured below).
- The PTAT resistor. Four equal rppd segments of 4 by 2.63 um side by side
  between two dummy segments, chained at their tops and bottoms in turn. The
  chain keeps the single 11.32 um resistor's value with the segments' contact
  heads (``design/bias_ptat.sp`` gives the sizes). It sits in the channel
  between the npn and the PMOS arrays, beside the start-up NMOS.
- The PMOS mirror. ``xmp_diode`` and ``xmp_base`` are each 12 units of 8
  fingers (4 um by 1 um a finger); the 24 units stand in four rows of six
  between a dummy unit at each end, the two devices alternating in a
  checkerboard whose inner rows are flipped, so both have the same centroid.
  Each row has an n-well tie rail under it.
- The start-up devices (the sense PMOS, the long pull-down, the inverter and
  the kick NMOS) stand at the right of the first PMOS row and under it.
- The supplies run over the whole width on Metal5 rails 4.5 um wide, vdd on
  top and vss at the bottom; pbias leaves on Metal4 at the right edge. The
  internal nets ``base``, ``emitter``, ``sense`` and ``kick`` are labelled in
  the top cell, so that the extraction keeps the names that the benches probe
  (``v(xbias.base)``, ``v(xbias.sense)``).

Checks
------

``signoff/bias_ptat.toml`` (kind analog) runs the kit's DRC deck, LVS,
capacitance extraction, the rules bench (``layout/rules.py`` with
``--without TopMetal2``: the block must draw no TopMetal2, which the top level
keeps for its own routes) and one bench of the project's own,
``bench/ptat_current.sp``: the extracted core alone, started by a supply ramp
over 10 us and loaded on pbias as the DAC loads it at code 1000, with its
current copied out by a replica of the diode PMOS at the same drain voltage
and compared with VT ln 8 / R of a replica of the resistor chain at the same
temperature. Its row ``ptat_law`` holds the error within 5% at tt, slow_cold
(ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C). The row is judged
without mismatch. The error rises with temperature and supply (at fast_hot
3.99, 4.46 and 4.84% at 1.08, 1.2 and 1.32 V; at tt 1.74, 2.78 and 4.02% at
-20, 27 and 85 C, ``signoff sim --at`` runs in ``build/wk/ptat_vdd`` and
``build/wk/ptat_t`` on commit 13153ed), and the schematic gives the same
figures to 0.001% (``--schematic``), so it is the core's own and not the
drawing's. With mismatch the error spreads widely: 10 samples at fast_hot
gave 1.01 to 7.05%, 4 of them beyond 5% (a scratch copy of the configuration
with ``samples = 10``, ``build/wk/ptat_mm``, same commit). That spread is the
core's IC1 spread before trim, which the trim removes and the trim rows judge
over samples; ``ptat_law`` is a check that the drawn core starts and follows
its law, not a bound on the untrimmed current.

Like the macro's, the configuration's benches simulate the joined netlist of
``make merged`` (section "Joined fingers"), which it names through ``[vars]
extracted``.

Results
-------

``signoff run -j 1 signoff/bias_ptat.toml`` after ``make layout`` on
2026-12-24 on commit bfed395 ended SIGNOFF PASS: DRC clean, LVS 43 devices
and 3 ports matched, 619.8 fF of extracted wiring, and the rows below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - ``ptat_law``, core current against VT ln 8 / R (%)
     - within 5
     - 2.78 (73.54 uA against 71.55 uA)
     - 0.55 (55.78 uA against 55.47 uA)
     - 4.84 (98.00 uA against 93.47 uA)
   * - ``latch_up_tie``, LU.b distance (um)
     - at most 20
     - 3.38
     -
     -
   * - ``metal1_wide_space``, ``metal2_5_wide_space``,
       ``topmetal2_wide_space`` (faults)
     - 0
     - 0, 0, 0
     -
     -

The current changed by under 2e-5% between 30 and 40 us after the ramp at
every corner (``drift_pct``), so the core had started and settled.

Trim DAC
========

``trim_dac`` is drawn by ``layout/trim_dac.py``. Every current cell is built
from one unit PMOS of its output, the kit's MOS PCell at 1 um length: 4
fingers of 3.705 um for iref_cb and 12 fingers of 3.595 um for iref_ef (43.14
um, the nearest width on the 5 nm grid to the schematic's 1% above 300/104 of
the iref_cb unit). Each output's base cell (30 units) and binary cells (8, 4,
2 and 1 units) fill one array: 3 rows of 15 for iref_cb and 9 rows of 5 for
iref_ef. The script reads the units from ``design/trim_dac.sp`` and stops
where a cell is no whole number of units, a binary cell's count is not its
weight, or the units do not fill the array. ``make layout`` writes
``build/layout/trim_dac.gds``, 133.1 by 128.3 um.

.. image:: trim_dac_layout.png
   :width: 100%

Floorplan and matching
----------------------

- Each array is point-symmetric: the one-unit cell takes the array's centre,
  and every other unit is placed with its twin mirrored through the centre,
  nearest pairs first to the bit 1 cell, then bit 2, bit 3 and the base cell.
  Each cell's centroid is therefore the array's centre, and a linear gradient
  moves every cell's current by the same ratio, which keeps the steps in
  proportion. A dummy unit closes each row at both ends and a dummy row
  closes the array at top and bottom; dummies have every terminal on vdd.
- The rows run in groups of at most 24 um between n-well tie rows (LU.a
  allows 20 um from any point to a tie).
- Each row's gates drop to one track a net above the row (pbias and the four
  gate nets), and the tracks run to trunks on Metal3 along the left edge; the
  drains join an output trunk on the right.
- The pin buffers and gate switches stand under the arrays, one slice a bit,
  between the vss rail and the iref_ef array. pbias enters on Metal4 at the
  left edge, iref_cb and iref_ef leave on Metal4 at the right edge, and
  trim3 to trim0 enter on Metal2 at the bottom edge.

Checks
------

``signoff/trim_dac.toml`` (kind analog) runs DRC, LVS, capacitance extraction,
the rules bench (``--without TopMetal2``) and the project's own step bench,
``bench/dac_steps.sp``: the extracted DAC alone, pbias set by a diode of the
core's size at the core's current of the corner, both outputs held by
voltage sources at their node voltages in the macro at code 1000, and the 16
codes swept. ``python -m etavolt.dac`` reads both output currents and prints
the largest step error from the mean step, in LSB; its tests are in
``tests/test_dac.py``. The row ``dac_steps`` holds it at 0.5 LSB at most,
which also makes both outputs monotonic, at tt, slow_cold and fast_cold, each
over 5 mismatch samples. The planted fault ``tests/faults/trim_bits_reversed.patch``
wires the iref_cb binary cells to the gate nets in reverse order in the
schematic and the drawing alike, so LVS still matches, and this row must
catch it (it is also listed in ``signoff/etavolt.toml``, where the trim row
must catch it).

Results
-------

``signoff run -j 1 signoff/trim_dac.toml`` after ``make layout`` on
2026-12-24 on commit bfed395 ended SIGNOFF PASS: DRC clean, LVS 38 devices
and 9 ports matched, 1,346 fF of extracted wiring, the rows below, and the
planted fault caught (14.0 LSB of step error at every sample).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure over tt, slow_cold and fast_cold, 5 samples each
   * - ``dac_steps``, largest step error of either output (LSB)
     - at most 0.5
     - 0.030 to 0.090 (iref_cb 0.022 to 0.079, iref_ef 0.006 to 0.090),
       no falling step
   * - LSB of iref_cb, iref_ef (uA)
     - printed
     - 2.06 to 2.85, 5.03 to 7.97
   * - ``latch_up_tie``, LU.b distance (um)
     - at most 20
     - 4.11
   * - the three wide-metal spacing rows (faults)
     - 0
     - 0, 0, 0

Macro
=====

``layout/etavolt_lna.py`` reads the three drawn blocks' GDS files, each into a
cell of its own, and places them: the trim DAC and the bias core side by side
on the bottom edge, both mirrored left to right so that the DAC's outputs
face a 20 um strip along the macro's left edge, and ``lna_core`` above them
past a 12 um channel. It reads each leaf's pins from its labels and checks
them against the pin contract at the head of the script (port, metal, edge
and least depth), and stops where a leaf draws TopMetal1 or TopMetal2, which
the top level keeps for its own routes, or where a route would touch another
net's metal in a block. ``make layout`` writes
``build/layout/etavolt_lna.gds`` and ``build/layout/etavolt_lna.lef``; the
macro is 285.62 by 278.76 um.

.. image:: etavolt_lna_layout.png
   :width: 100%

- pbias crosses the 10 um gap between the leaves on Metal4, and their Metal5
  rails are joined across it.
- iref_cb and iref_ef leave the DAC's left edge on Metal4, rise in the strip
  on Metal3 and cross over the core on TopMetal2 lines 2 um wide to the
  core's reference capacitors, with 3 um between lines.
- vdd lands on a 30 um TopMetal2 square over C_VDD and feeds the leaves'
  rails down the strip; vss lands on a 30 um square right of the core's
  ground bar and drops to the leaves' bottom rails; rfin and rfout land on
  30 um squares over C_DC and beside the core's rfout landing. TopMetal2
  keeps 5.5 um beside any line wider than 5 um.
- The inductor pins reach the edges on 2 um lines: emit1 (Metal4) and efoot
  (TopMetal2) on the left, tank and emit (TopMetal2) on the top, efoot2
  (TopMetal2) on the right. trim3 to trim0 are the DAC's own Metal2 pins on
  the bottom edge.

The LEF abstract (``layout/lef.py``, tests in ``tests/test_lef.py``) gives
the macro as CLASS BLOCK with its origin at the lower left corner, each pin's
shapes on its own metal with its direction and use, and every other piece of
metal of Metal1 to TopMetal2 as an obstruction.

.. list-table:: Pins of the macro, from build/layout/etavolt_lna.lef
   :header-rows: 1

   * - Pin
     - Direction, use
     - Layer
     - Box (um)
   * - rfin
     - input, analog
     - TopMetal2
     - 19.82, 204.91 to 49.82, 234.91
   * - rfout
     - output, analog
     - TopMetal2
     - 195.42, 239.16 to 225.42, 269.16
   * - vdd
     - inout, power
     - TopMetal2
     - 142.82, 189.83 to 172.82, 219.83
   * - vss
     - inout, ground
     - TopMetal2
     - 195.42, 140.28 to 225.42, 170.28
   * - emit1
     - inout, analog
     - Metal4
     - 0, 214.01 to 2, 215.01
   * - efoot
     - inout, analog
     - TopMetal2
     - 0, 189.20 to 2, 191.20
   * - tank
     - inout, analog
     - TopMetal2
     - 105.27, 276.76 to 107.27, 278.76
   * - emit
     - inout, analog
     - TopMetal2
     - 186.26, 276.76 to 188.26, 278.76
   * - efoot2
     - inout, analog
     - TopMetal2
     - 283.62, 173.89 to 285.62, 175.89
   * - trim3, trim2, trim1, trim0
     - input, signal
     - Metal2
     - 1.2 by 1 um at x 143.82, 134.82, 125.82 and 116.82 on the bottom edge

Route loads
-----------

``design/etavolt_lna.sp`` holds only the three blocks, because LVS refuses
ideal capacitors. The top level's own wiring loads the benches instead, from
``bench/routes.sp`` (included by ``bench/dut.sp`` and the model's decks, and
left out where a configuration extracts the whole macro, by ``route_loads =
0``): the routes between the blocks on pbias, iref_cb and iref_ef, and the
wiring that carries the core's RF pins to the bump landings and the inductor
pins. ``make route-loads`` extracts the macro and the three blocks and prints
each as the macro's capacitance less the blocks' own on the same net
(``python -m etavolt.route_loads``). On commit b51c839 (2026-12-25) it gave
the values in ``bench/routes.sp``:

.. list-table:: Top-level wiring, from make route-loads
   :header-rows: 1

   * - Net
     - Capacitance
   * - pbias, iref_cb, iref_ef
     - 4.7, 10.7 and 21.9 fF
   * - rfin, emit1, efoot
     - 6.4, 4.1 and 2.9 fF
   * - tank, emit
     - 3.8 and 0.4 fF
   * - efoot2, rfout
     - 9.4 and 5.7 fF

Each is a capacitor to ground in the fixture, so the coupling between the
routes is not modelled there. The tank's share comes from its 51.5 um
TopMetal2 route to the top edge, and it sets where the band sits (failure note
"S21 with the macro's wiring on the RF pins"). The macro's own rows judge the
whole extraction, couplings included.

Checks
------

``signoff/etavolt_lna.toml`` (kind analog) runs DRC, LVS against the four
schematics, the LEF check, capacitance extraction, the rules bench on the
whole macro, and two benches on the macro extracted whole: the function bench
(gain at 28 GHz after the production trim, row ``function``) at tt, slow_hot
and fast_cold, and the sparam bench (rows ``macro_s21``, ``macro_s11``,
``macro_k`` and ``macro_delta`` with the limits of the specification's rows)
at the four corners, whose Touchstone files ``make views`` hands over.
Its benches simulate the joined netlist of ``make merged`` (next section).

Results
-------

``signoff run -j 4 signoff/etavolt_lna.toml`` after ``make merged`` on
2026-12-25 on commit 10e9970 ended SIGNOFF PASS: DRC clean, LVS matched
against the four schematics with 13 ports, the LEF check (285.62 by
278.76 um, 13 pins, no piece of metal under neither a pin nor an
obstruction), and the rows below, each on the macro extracted whole after the
production trim. The figures were printed by ``signoff run -v --only spec``
of the same configuration on the same commit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - ``function``, transient gain at 28 GHz (dB)
     - at least 10
     - 16.34
     -
     - 13.94
     - 15.61
   * - ``macro_s21``, least from 26 to 30 GHz (dB)
     - at least 10
     - 11.68
     - 11.62
     - 11.07
     - 10.80
   * - ``macro_s11``, greatest from 26 to 30 GHz (dB)
     - at most -8
     - -11.94
     - -14.58
     - -14.25
     - -10.77
   * - ``macro_k``, least from 1 to 60 GHz
     - at least 1
     - 4.20
     - 6.08
     - 5.95
     - 3.28
   * - ``macro_delta``, greatest from 1 to 60 GHz
     - at most 1
     - 0.855
     - 0.833
     - 0.833
     - 0.876
   * - S22, greatest from 26 to 30 GHz (dB), printed
     -
     - -5.63
     - -7.75
     - -7.74
     - -4.38
   * - ``latch_up_tie`` (um), the three spacing rows and ``npn_forms``
     - at most 20, 0
     - 10.89; 0, 0, 0; 0
     -
     -
     -

The macro extracted whole and the core with the top level's wiring from the
fixture (README, results) agree within 0.07 dB of least S21 at every corner.

Not checked on the new drawings
-------------------------------

As for the core: the kit's density and antenna rules are not run, and the
extraction holds no wire resistance. The current density of the supply
routes of the macro (vdd's 4 um TopMetal2 line and the leaves' Metal5 rails,
about 5 mA in all) has not been checked against the kit's limits. The LEF's
obstructions are the drawn metal itself, 5,214 rectangles, not simplified.

Joined fingers
==============

Magic writes each finger of a drawn MOS as a device of its own, 1,292 in the
DAC and 264 in the bias core, and a transient paid for each at every step
(failure note "Extracted trim DAC slowing every bench tenfold").
``make merged`` extracts each drawn block that holds MOS with ``signoff
extract`` and joins the fingers that stand in parallel with
``python -m etavolt.merge_fingers`` into one device of the kit's subcircuit,
w the sum and ng the count, as the schematic writes them; junction areas and
perimeters add up on their own nets, and every other line, the wiring
capacitors among them, is kept. The kit's model takes w as the whole width
and draws the mismatch over the whole area, so the joined device keeps the
current and its spread.

``signoff extract`` writes npn13G2 units that share all four nets as one
device whenever their count equals an Nx that the cell's schematic uses
somewhere. The macro's schematic holds the bias core's Nx = 8 devices, so the
bias core's eight shorted dummy units come out as one device of nx=8, in the
macro and in the bias core's own extraction alike (failure note "Parallel
npn13G2 units simulated as one device"). After the joining, ``make merged``
therefore runs ``python -m etavolt.npn_units CONFIG JOINED OUTPUT``, which flattens the
cell's schematic as its configuration lists it, naming an inner net x1/n as
x1_n as signoff does, and writes each group of npn13G2 on the same four nets
as that group's schematic devices. Every other line is kept. Netgen cannot
tell Qr1's four emitters apart, so the extraction keeps their drawn labels
(``emitter``, ``emitter_`` and so on). A net that the schematic does not
hold stands for any schematic net that the extraction does not name, and the
group takes the form of every schematic group that it may be, which must
all agree. Each of the following stops ``make merged``:

- a group that no schematic group can be,
- a group whose emitters differ in number from its schematic group's,
- twin groups of unlike forms,
- a total of emitters over the cell that differs from the schematic's,
- a device line that cannot be read.

The bias core's dummy units are in ``design/bias_ptat.sp`` for this reason,
Nx = 1 with every terminal on vss. Each device written takes its other
parameters from the schematic too, so the dummies keep the schematic's
``selft=0``, without which their thermal nodes at zero power stop several
benches' operating points. LVS drops them on both sides, so only the
rules bench's count by Nx checks them against the drawing.
``signoff/etavolt.toml``, ``signoff/bias_ptat.toml`` and
``signoff/etavolt_lna.toml`` name the joined netlists in their ``extracted``
keys. signoff requires such a netlist to match the schematic and to hold at
least half of the capacitance of its own extraction. The tests are in
``tests/test_merge_fingers.py`` and ``tests/test_npn_units.py``.
