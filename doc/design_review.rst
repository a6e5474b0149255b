Design review
=============

The architecture (Etavolt architecture, all sections) was reviewed before
design by reading it against the specification and by hand calculation. Each
failing case found is listed below with its severity, the change that was made,
and the run or test that covers it. A second reading of the architecture added
cases 12 and 13. Where a case was checked in simulation, the run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - A trim on the total supply current sees IC1 as 13% of the total, so
       mismatch in Q1's mirror or in Q2's leaves IC1 6 to 8% off after trim.
     - high
     - L_C1 returns to its own pin (VCC), and the tester trims on that pin's
       current, which is IC1 alone. Every matched device is an array of unit
       instances with emitter degeneration.
     - ``trim`` row, 3 corners by 20 samples
   * - 2
     - The inductors' series resistance carries DC, so mirrors sized on area
       alone give IC2 near half its target and IC1 10 to 14% low.
     - high
     - Both mirrors are sized from the degenerated mirror equation with R_E,
       R_O and the inductors' resistance in it. Each reference carries its
       ratioed rppd, and a base resistor in the ratio of the base currents
       removes beta from the ratio.
     - every bench prints ``ic1_ua`` and ``ic2_ua``; ``trim`` row
   * - 3
     - A single 1:8 core pair spreads by 5 to 7%, and an LSB of 2.2% spans only
       -17.6% to +15.4%, so slow samples end at the top code.
     - high
     - The core pair is 8 against 8 instances, the DAC spans -23% to +21% with
       an LSB of 2.9%, and the target sits half an LSB above nominal.
     - ``trim_spread`` (printed) and ``trim`` rows, code printed by each run
   * - 4
     - A SAR that takes any verdict strobe as the verdict for the current bit
       gives 1100 instead of 1000 for a strobe held two clocks.
     - high
     - The controller raises ``measure`` SETTLE cycles after each trial word and
       takes only a rising edge of ``verdict_valid`` while ``measure`` is high.
     - not built yet (trim controller), on the pending list
   * - 5
     - The noise budget left out re, base noise through f/fT and the device
       temperature against a 290 K source. Q1 of 4 units misses 5 dB at
       slow_hot after extraction.
     - high
     - Q1 is 8 units and every noise term is budgeted.
     - ``nf`` row at every corner
   * - 6
     - The follower's output resistance goes negative by about 17 ohms in band
       because the tank's source impedance is inductive, so K > 1 cannot hold.
     - high
     - R_O of 12 ohms is in series with Q2's emitter.
     - ``k``, ``delta`` and ``s22`` rows at every corner
   * - 7
     - Loading the tank to flatten the band buys no gain at the edges and adds
       noise.
     - medium
     - Nothing loads the tank on purpose, and R_B2 is 10 kohm.
     - ``s21`` and ``nf`` rows
   * - 8
     - The CB stage compresses near -22 dBm available, so the -20 dBm stretch
       row is not reachable at the input match's current.
     - medium
     - None. The row is printed as a stretch row with its best figure.
     - ``p1db`` row (stretch)
   * - 9
     - A start held high restarts the search one clock after done.
     - medium
     - A search begins on a rising edge of ``start``, and ``done`` and ``trim``
       hold until the next one.
     - not built yet (trim controller), on the pending list
   * - 10
     - An operating point in the core's zero state makes every verdict read
       low, so the code goes to 1111 and later rows pass at a code production
       would never set.
     - medium
     - The bench search fails the run when any trial's VCC current is below half
       the target, and IC1 is held to 30% of its PTAT value before every
       analysis. Every bench prints its code.
     - ``bench/trim_search.sp`` in every RF and function bench
   * - 11
     - A last-crossing settling measure is negative when the bias settles
       before the supply reaches 90%, and voids the run when it finds nothing.
     - medium
     - ``settle_us`` is max(0, last exit from the 2% band minus the 90% time),
       printed as 0 when settled. ``half_us`` shows when the core starts.
     - ``startup`` rows, ``tests/test_startup.py``
   * - 12
     - With rfin DC-coupled to Q1's emitter, the source's DC resistance is in
       parallel with the emitter foot and sets IC1. The ``input_dc`` bench at
       tt, run on a copy with C_DC replaced by a short, gave IC1 = 1.05 mA
       from a 50 ohm source against 0.51 mA, and a 155% change with the input
       open or grounded.
     - high
     - A 1 pF cap_cmim blocks DC between rfin and a new pin, emit1, which
       carries L_E1. IC1 then moves by 1e-6% with the input open or grounded.
     - own row ``ic1_source`` (bench ``input_dc``) at every corner
   * - 13
     - The model row compares the model with the schematic in a configuration
       that judges schematics, while the specification asks for agreement
       with the extracted circuit. Extraction alone can move S21 by 1.5 dB,
       so a model 0.2 dB from the schematic can be 1.7 dB from the drawn core.
     - medium
     - Not built yet. The model will be compared with ``etavolt_lna``
       containing the extracted ``lna_core``, and the stage simulations that
       give its parameters will carry the extracted node capacitances.
     - on the pending list with the model

The headroom at slow_cold, which leaves about 0.2 V for each reference's PMOS
and its degeneration, and the CPU time of the trim row were also checked in the
first reading and needed no change to the architecture.
