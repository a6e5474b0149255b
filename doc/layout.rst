Drawn core
==========

``lna_core`` (the input stage ``cb_stage`` and the output stage ``ef_stage``)
is drawn by ``layout/lna_core.py``, one KLayout script that places the kit's
npn13G2 cell from ``sg13g2_pr.gds`` and the kit's rppd and cap_cmim PCells,
wires them with plain boxes and via arrays, and labels every port on metal in
the top cell. You draw it with::

    make layout          # PYTHON_EXE must be a Python with the klayout module
    make layout-png      # also writes doc/lna_core_layout.png

which writes ``build/layout/lna_core.gds``. The device counts and sizes are a
table at the top of the script, copied from ``design/cb_stage.sp`` and
``design/ef_stage.sp``. A change of sizes is a change of those numbers. The
script stops with an error where a new size would make two parts overlap or
a stack miss its capacitor, and then a floorplan number below the table must
move as well.

.. image:: lna_core_layout.png
   :width: 100%

Floorplan
---------

Every npn13G2 unit sits on one horizontal line in one orientation, at a pitch
of 7.6 um. The input row holds Q1 with the Qr1 units spread evenly among its
units, and the output row holds Q2 with Qr2 spread the same way, so that a
gradient across a row moves each mirror's two sides alike. Each row has its
buses above and below it:

- above, the collector bus on Metal2 (``tank`` or ``vdd``) and the reference
  collector bus on Metal1 (``iref_cb`` or ``iref_ef``),
- on the row, the emitter strap on Metal4 (``emit1`` or Q2's emitter), fed by
  a Metal2 and Metal3 stack on every main unit's emitter,
- below, the base bus on Metal2 and the reference base bus on Metal1.

Every degeneration resistor is an rppd stripe under its row, drawn the same
way up with its ground end on the lower tie strip. R_E1 sits under the first
Q1 unit, each Qr1 unit has its R_Er1 directly below it, and each Qr2 unit its
R_Er2. A reference's emitter drops to its resistor on Metal3 and never touches
the emitter strap. The wide low-value resistors are drawn as parallel stripes,
which LVS merges: R_E2 as stripes of at most 10 um placed under the output row
nearest its middle and joined at their feet by a TopMetal1 bar, and R_S as
stripes of at most 4 um standing on the output row's base bus.

The capacitors sit next to the node that they serve, because the extraction
gives capacitance only and wire inductance in a base or a ground return is not
simulated:

- C_DC at the left end, with ``rfin`` on its top plate and a TopMetal2 landing
  for the bump, and ``emit1`` on its bottom plate joining the emitter strap,
- C_F1 below C_DC, beside R_E1's foot, and C_B1 under the middle of the input
  row, on a short TopMetal1 drop from the base bus,
- C_IN above the gap between the rows, its top plate on the tank bus and its
  bottom plate on R_S, then R_B2 and the output row,
- C_REF1, C_REF2 and C_VDD above their rows, C_F2 under R_E2's feet, and R_O
  on its side at the end of the output row, followed by C_OUT with ``rfout`` on
  a TopMetal2 landing.

P+ substrate ties under Metal1 rails run above and below both rows and form a
ring on the left and at the bottom. The bottom ring carries a TopMetal2 ground
bar 8 um wide for the ground bump, and the bottom plates of C_B1, C_F1 and
C_F2 reach the ring on wide Metal5 straps.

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
     - input emitter strap
   * - efoot
     - Metal1
     - R_E1's foot, joined to C_F1's top plate
   * - tank
     - Metal2
     - input collector bus
   * - emit
     - TopMetal1
     - R_O's output, joined to C_OUT's top plate
   * - efoot2
     - Metal1
     - R_E2's feet, joined to C_F2's top plate
   * - rfout
     - Metal5
     - C_OUT's bottom plate, with a TopMetal2 landing
   * - iref_cb, iref_ef
     - Metal1
     - reference collector buses
   * - vdd
     - Metal2
     - output collector bus
   * - vss
     - Metal1
     - tie ring, with the TopMetal2 ground bar

Checks
------

``signoff/lna_core.toml`` (kind analog) runs the kit's KLayout DRC deck, LVS
by Magic and netgen, capacitance extraction by Magic, and two benches of the
project's own on the extracted core at tt, slow_hot and fast_cold. You run it
from the project's root after ``make layout``::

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

The planted fault
~~~~~~~~~~~~~~~~~

``tests/faults/emitter_strap_short.patch`` ends the input row's emitter strap
1 um before the centre of the last unit, a Q1 unit, so that unit's emitter is
left off ``emit1``. The ``[[fault]]`` entry rebuilds the drawing with
``make layout`` in a copy of the project and expects LVS to fail.

Results
-------

Every figure in this section comes from one run of ``signoff run -j 4
signoff/lna_core.toml`` after ``make layout``, on the drawing of the sizes in
the size table as committed with this note (16 npn13G2 units, 263.7 by
117.2 um, 30,901 um2 of device area as LVS counts it), which ended SIGNOFF
PASS.

.. list-table:: Checks
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation (density and antenna rules not run)
   * - LVS
     - match
   * - Extraction
     - 386.1 fF of wiring capacitance, no resistance (parasitics "c")
   * - Planted fault
     - caught by LVS, which counts 8 npn13g2 groups in the layout against 7
       in the schematic, one Q1 emitter being left on a net of its own

.. list-table:: Rules bench (``rules``, one run, no corners)
   :header-rows: 1

   * - Figure
     - Limit
     - Drawn core
   * - ``lub_max_um``, greatest distance to a substrate tie
     - at most 20 um
     - 8.63 um
   * - ``m1_faults`` (least space beside wide Metal1)
     - 0
     - 0 (0.22 um)
   * - ``mn_faults`` (least space beside wide Metal2 to Metal5)
     - 0
     - 0 (0.44 um)
   * - ``tm2_faults``
     - 0
     - 0 (no other TopMetal2 within 50 um of the ground bar)

The core gain bench (``layout/core_gain.sp``) drives the extracted core alone
with the inductors of ``bench/dut.sp``, the pad and bump models, 50 ohm
ports, and fixed reference currents of 105 uA and 310 uA, near the trim DAC's
output at its nominal code 0111. Its row, ``core_peak_gain``, asks only that the
extracted core still amplify wherever those inductors now centre it. The S21
rows of the specification are judged on the whole LNA in
``signoff/etavolt.toml``.

.. list-table:: Core gain bench (``core_gain``)
   :header-rows: 1

   * - Corner
     - Peak S21
     - At
     - S21 at 28 GHz
     - IC1
     - IC2
   * - tt
     - 16.98 dB
     - 28.5 GHz
     - 16.40 dB
     - 529 uA
     - 5278 uA
   * - slow_hot
     - 13.87 dB
     - 27.5 GHz
     - 13.77 dB
     - 518 uA
     - 4403 uA
   * - fast_cold
     - 19.46 dB
     - 29.5 GHz
     - 16.20 dB
     - 534 uA
     - 6110 uA

The bench's inductors are those of ``bench/dut.sp`` (0.5 nH, 0.4145 nH and
0.9 nH), which were re-centred on the extracted core. Before that, with the
schematic's 0.548 nH for L_C1, the extracted core peaked near 23.5 GHz,
because the extracted capacitance of the RF nets is well above the
schematic's estimated wire loads. The RF stages note gives the re-centring.
IC2 is higher here than in the whole LNA, because the fixed 310 uA does not
sag with the DAC's iref_ef output.

Capacitance of the RF nets
~~~~~~~~~~~~~~~~~~~~~~~~~~

The table sums the extracted netlist's capacitors on each RF net
(``build/signoff/lna_core/netlists/lna_core.spice``, written by the run
above), to vss and in total with the couplings to every other net. The
estimate is the wire load (``cw_`` capacitors) that the stage schematics
carried on that net before the drawing replaced it.

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate
     - Extracted to vss
     - Extracted in total
   * - emit1
     - 18 fF
     - 9.92 fF
     - 18.84 fF
   * - tank
     - 8 fF
     - 14.94 fF
     - 24.08 fF
   * - b2_in (C_IN's bottom plate)
     - 6 fF
     - 7.57 fF
     - 10.21 fF
   * - b2
     - 5 fF
     - 7.33 fF
     - 11.47 fF
   * - e2
     - 8 fF
     - 27.53 fF
     - 47.85 fF
   * - emit
     - none
     - 35.48 fF
     - 62.22 fF
   * - rfout
     - 10 fF
     - 18.89 fF
     - 27.59 fF

The couplings are largest between e2 and emit, across R_O, which is now an
80 um wide stripe of 2.5 ohm, and between emit and rfout beside C_OUT. Both
lie in the output network, which L_E2 tunes. Of the tank's total, about
4 fF couples to iref_cb, whose bus runs 1 um from the tank bus. A lone Metal2 line 90 um long, extracted by
hand with the kit's Magic setup, gave 8.3 fF at a width of 1.2 um and 7.3 fF at
0.6 um, so the tank bus along the twelve units of the input row carries most
of the tank's capacitance, and a narrower bus would gain little.

Not checked
-----------

The kit's density and antenna rules are not run, the extraction holds no
wire resistance or inductance, and the current density of the follower's
collector bus and emitter strap (IC2 of 4.7 mA at tt and 4.9 mA at fast_cold in the whole LNA
on lines 1.2 and 1.55 um wide) has not been checked against the kit's limits.
