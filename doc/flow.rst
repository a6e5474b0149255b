Trim controller flow
====================

The trim controller (``rtl/trim_ctrl.sv``) is taken from RTL to a routed and
filled layout by the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2). ``flow/run.sh`` runs the flow's own Makefile with
``flow/config.mk`` and ``flow/constraint.sdc`` in a work folder that you name,
which must lie outside the sources::

    flow/run.sh build/flow              # the whole flow, about a minute on 2 cores
    flow/run.sh build/flow synth        # or any target of the flow's Makefile

Results, reports and logs land under ``build/flow/{results,reports,logs}/ihp-sg13g2/trim_ctrl/base``.
The script empties those folders first and sets ``TMPDIR=/tmp``, because
Yosys's abc hangs when TERM is unset or dumb and TMPDIR is long. NUM_CORES is
2 unless you set it. The flow's ``make lvs`` fails as installed and is not
used.

.. image:: trim_ctrl_layout.png
   :width: 70%

The picture is written by ``make flow-png``, which runs the flow and then
``layout/png.py`` on the final GDS with the platform's layer colours.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - The flow repairs setup and hold at both ends of the 1.08 to 1.32 V supply in one session.
   * - SLOW_LIB_FILES
     - sg13g2_stdcell_slow_1p08V_125C.lib
     - The kit's slow view, from the PDK's own Liberty folder.
   * - FAST_LIB_FILES
     - sg13g2_stdcell_fast_1p32V_m40C.lib
     - The kit's fast view.
   * - SYNTH_HDL_FRONTEND
     - slang
     - The RTL is SystemVerilog. read_slang is built into Yosys.
   * - DIE_AREA, CORE_AREA
     - 150 x 150 um, core 20 um inside
     - The platform's power ring needs a core of 100 um or more, 20 um inside the die.
   * - PLACE_DENSITY
     - 0.35
     - The core is set by the power ring, not by the cells.
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns
     - The flow's repair aims above zero, so that the final extraction does not turn a bare pass into a miss.
   * - CTS_CLUSTER_SIZE
     - 8
     - Liberty's fanout limit of 8 binds the clock tree's leaves as well.
   * - CTS_BUF_DISTANCE
     - 100 um
     - The root needs it for the same fanout limit.
   * - MAKE_TRACKS
     - ``flow/tracks.tcl``
     - The platform's tracks miss the cells' grid. Metal1 to Metal5 get pitches of 0.48 um in x and 0.42 um in y.
   * - FASTROUTE_TCL
     - ``flow/fastroute.tcl``
     - A layer adjustment of 0.3 in place of the platform's 0.05.
   * - FILL_CELLS
     - sg13g2_fill_1, 2, 4 and 8
     - The platform also lists decap cells, which break rule M1.b in the kit's DRC deck.
   * - POST_FINAL_REPORT_TCL
     - ``flow/corners.tcl``
     - Writes ``6_finish_corners.rpt``, the worst setup and hold path of every path group at each corner, after extraction.
   * - OR_SEED
     - 1
     - Fixed seed.

Constraints
-----------

``flow/constraint.sdc`` times the controller as a tester drives it. The
synchronisers inside the controller are timed like any other register,
because the tester's pins are synchronous to its clock.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - clk
     - 20 ns (50 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - Inputs (rst_n, start, verdict_valid, above)
     - input delay 4 ns max and 1 ns min, driven by sg13g2_buf_4
   * - Outputs (trim, measure, done)
     - output delay 4 ns max and -0.5 ns min (the tester's 0.5 ns hold), load 10 fF
   * - Derate
     - 0.95 early and 1.05 late, on cells and nets

The flow writes the derate back as ``set_timing_derate -early 0.9500`` and
``-late 1.0500`` in ``6_final.sdc``, and the bench checks that both are there.

Flow bench
----------

The ``flow`` bench (``python -m etavolt.flow``) runs ``flow/run.sh`` in its
run folder and reads the flow's own reports:

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - setup_slack_ns, hold_slack_ns
     - the worst slack of ``6_finish_corners.rpt`` over slow and fast, checked against ``finish__timing__setup__ws`` and ``finish__timing__hold__ws`` in ``6_report.json``
   * - setup_slack_slow_ns and the like
     - each corner's worst slack in ``6_finish_corners.rpt``
   * - violations
     - the detailed router's DRC report ``5_route_drc.rpt`` plus the nets in the antenna report ``drt_antennas.log``, each checked against the router's metrics in ``5_2_route.json``
   * - cells, area_um2
     - standard cells without fill, from ``6_report.json``
   * - routed_failures, routed_unknown_outputs
     - ``python -m etavolt.logic --netlist`` on ``6_final.v``, the controller's own testbench on the routed netlist with the kit's cell models

A missing report, a corner without a path, a slack line that does not parse
or whose sign disagrees with its MET or VIOLATED, a figure that disagrees with
the flow's metrics, or a missing derate fails the bench. You can judge a
finished work folder without running the flow with
``python -m etavolt.flow --read build/flow``.

Results
-------

Run: ``signoff sim --out build/work_flow/run build/work_flow/etavolt.toml flow
--corner tt`` on 2026-12-24 at 03:23 UTC, with a configuration that includes
``signoff/etavolt.toml`` and adds the ``flow`` bench. The flow took about a
minute on 2 cores.

.. list-table:: Slack after routing and extraction, 5% derate
   :header-rows: 1

   * - Corner
     - Worst setup slack
     - Worst setup path
     - Worst hold slack
     - Worst hold path
   * - slow (1.08 V, 125 C)
     - 13.654 ns
     - measure to its output port
     - 0.355 ns
     - count[6] to itself
   * - fast (1.32 V, -40 C)
     - 14.910 ns
     - measure to its output port
     - 0.119 ns
     - count[6] to itself

.. list-table:: Layout
   :header-rows: 1

   * - Figure
     - Value
   * - Routing DRC violations after detailed routing
     - 0
   * - Antenna violations
     - 0
   * - Standard cells (without fill)
     - 178, of which 33 flip-flops, 16 clock tree cells (9 buffers and 7 balancing loads), 19 hold delay cells, 10 port buffers and 5 buffers from placement repair
   * - Cell area
     - 3059 um²
   * - Die, core
     - 150 x 150 um, 11583 um² of core at 26% utilisation

The routed netlist passed the controller's testbench (56 cases, 0 failing,
0 unknown output samples).

The kit's KLayout DRC (``run_drc.py --mp=2 --disable_extra_rules --no_density
--antenna``) was run once on the same run's final GDS outside CI and reported
no violation. LVS and an equivalence check of the routed netlist were not run.
