Design review
=============

The architecture (Etavolt architecture, all sections) was reviewed before
design by reading it against the specification and by hand calculation. Each
failing case found is listed below with its severity, the change that was made,
and the run or test that covers it. A second reading of the architecture added
cases 18 and 19, which are listed here with the first reading's cases. Where a
case was checked in simulation, the run is named. Cases 12 to 17 come from the
review of the first cut and follow in a section of their own.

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
     - The core pair was made 8 against 8 instances, and later 16 against 16
       (case 15). The DAC's span and LSB were set to cover the spread, and the
       target sits above nominal by less than an LSB.
     - ``trim_spread`` (printed) and ``trim`` rows, code printed by each run
   * - 4
     - A SAR that takes any verdict strobe as the verdict for the current bit
       gives 1100 instead of 1000 for a strobe held two clocks.
     - high
     - The controller raises ``measure`` SETTLE cycles after each trial word and
       takes only a rising edge of ``verdict_valid`` while ``measure`` is high.
       An edge that reached the pin before ``measure`` rose is ignored too
       (failure note "Verdict edge taken before measure rose").
     - ``logic`` row: the cases ``held_verdict``, ``early_verdict``,
       ``verdicts_up_to_measure``, ``double_verdict`` and
       ``late_double_verdict`` on the RTL, and the same bench on the routed
       netlist in the ``flow`` bench; the planted fault
       ``tests/faults/trim_verdict_level.patch``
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
       hold until the next one. The start synchronizer resets to ones, so a
       start held through a reset does not begin a search either (failure
       note "Search begun by a start held through reset").
     - ``logic`` row: the cases ``start_held``, ``start_during_search`` and
       ``reset_with_start_held``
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
   * - 18
     - With rfin DC-coupled to Q1's emitter, the source's DC resistance is in
       parallel with the emitter foot and sets IC1. The ``input_dc`` bench at
       tt, run on a copy with C_DC replaced by a short, gave IC1 = 1.05 mA
       from a 50 ohm source against 0.51 mA, and a 155% change with the input
       open or grounded.
     - high
     - A cap_cmim (1 pF in the first cut, 0.22 pF now) blocks DC between rfin
       and a new pin, emit1, which carries L_E1. IC1 then moves by 1e-6% with
       the input open or grounded.
     - own row ``ic1_source`` (bench ``input_dc``) at every corner
   * - 19
     - The model row compares the model with the schematic in a configuration
       that judges schematics, while the specification asks for agreement
       with the extracted circuit. Extraction alone can move S21 by 1.5 dB,
       so a model 0.2 dB from the schematic can be 1.7 dB from the drawn core.
     - medium
     - The model bench compares the model with ``etavolt_lna`` containing the
       extracted ``lna_core`` at the same corner and code, and the schematic
       stages that give its parameters carry the extracted capacitances on
       their nodes (see the model note).
     - ``model`` row at every corner (0.05 to 0.18 dB); the planted fault
       ``tests/faults/rs_ten_times.patch``

The headroom at slow_cold, which leaves about 0.2 V for each reference's PMOS
and its degeneration, and the CPU time of the trim row were also checked in the
first reading and needed no change to the architecture.

Review of the first cut
-----------------------

The first cut of the whole LNA was read as netlists and results at the four
corners and at crossings of process, supply, temperature and passives. The
cases below are what that reading found. The fixes were then designed on the
schematic and judged again on the extracted ``lna_core``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 12
     - S21 misses 10 dB at the slow corners (8.53 dB at slow_hot, 9.44 dB at
       slow_cold, both at 30 GHz). The passband is about 5 GHz wide and
       centred at 27.3 GHz at tt, and the corners move it by 2.5 GHz. The
       tank nets only about 600 ohm, and the follower's inductive output is
       left untuned by a large C_OUT.
     - high
     - The stages were redesigned over the corners (RF stages, design note).
       On the extracted core the inductors were re-centred, R_S was raised to
       26 ohm to hide the follower's input and the base bus from the tank, and
       R_O and L_E2 were lowered to give IC2 headroom at the slow corners. The
       worst S21 is now 10.13 dB at slow_hot, extracted. The schematic target
       of 12 dB was missed after four recorded attempts, and the margin left
       for extraction is therefore already spent.
     - ``s21`` row at every corner; ``make crossings``; ``s22`` stretch row
   * - 13
     - NF misses 5.0 dB hot: 5.39 dB at slow_hot and above 5 dB at three hot
       crossings. Q1 runs far below its best noise density, and L_C1's loss,
       Q2, R_S and R_B2 add 17% of the output noise.
     - high
     - Q1's unit count and C_DC were chosen for noise (six recorded attempts),
       and the per-device noise tables at tt and slow_hot are in the RF
       stages note. On the schematic NF reached 4.97 dB at slow_hot. The
       extracted tank capacitance forces a smaller L_C1, whose loss raises NF
       to 5.33 dB at slow_hot. The row stays on the pending list with that
       figure.
     - ``nf`` row at every corner; ``make crossings``; noise tables in the RF
       stages note
   * - 14
     - ngspice's ``.sp`` noise figure refers to the circuit's temperature, not
       290 K, and reads 0.7 dB low at 85 C.
     - medium
     - NF is judged on the noise bench only. The bench's source resistor was
       found at 317 K rather than 290 K, because ngspice adds TNOM to an
       instance temperature in ``.noise``. Its temperature is now set so that
       it is 290 K at every corner.
     - ``nf`` row; ``tests/test_noise.py`` runs the source line alone at
       -20, 27 and 85 C
   * - 15
     - The trim range is nearly used up. Codes ran from 0010 to 1111 over the
       60 samples of CI, and mismatch alone spreads IC1 by about 10% at tt.
     - medium
     - The core pair is 16 + 16 instances with a larger rppd, Qr1 is four
       units with degeneration alike to Q1's, and the DAC was re-centred so
       that nominal is code 0111 with an LSB of 2.7%. The 300-sample runs at
       slow_cold and fast_cold are recorded in the trim range note.
     - ``trim`` and ``trim_spread`` rows; ``make trim300``, recorded
   * - 16
     - The sparam bench steps 1 GHz, so a narrow dip passes unseen.
     - medium
     - The sweep steps 50 MHz from 1 to 60 GHz.
     - ``s21``, ``s11``, ``s22``, ``k`` and ``delta`` rows;
       ``tests/test_sparam.py`` finds a one-point dip
   * - 17
     - The PTAT loop's stability is not shown, and no row uses the
       ``bias_chain`` bench.
     - medium
     - A loop-breaking AC run shows the core's loop gain at -9.7 dB at DC and
       below that at every frequency, at every corner. The loop is positive
       feedback that never reaches unity gain, so no phase margin exists, and
       the project's own row holds a gain margin of 6 dB instead (bias loop
       note). A supply-step run shows IC1 settling without a swing back, and
       ``bias_chain`` now has rows for the start-up draw, the release from the
       zero state and the DAC's headroom.
     - own rows ``bias_loop_margin``, ``bias_startup_loop_margin``,
       ``supply_step_settle``, ``supply_step_ringing``, ``bias_start_draw``,
       ``bias_release`` and ``bias_dac_headroom``

Review of the drawn core
------------------------

The drawn core of commit 3a02632 was read as netlists, layout and results,
and run at points of the specification's ranges beyond the sign-off corners
and over mismatch samples. The revised architecture then moved the budgets
onto the extracted core and set wiring budgets for the layout. Cases 31, 36
and 37 concern the gain step, which is later work and is not built. The
figures in the last column come from ``signoff run -j 8
signoff/etavolt.toml`` and ``signoff run -j 2 signoff/lna_core.toml`` on
commit c64a2a0, and from ``make grid`` (grid note), all run on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 20
     - S21 falls to 9.96 dB at ff, 1.08 V, -20 C, because the passband peaks
       6 dB above its edges and the corners move its centre.
     - high
     - The compact drawing took 14 fF off the tank, so L_C1 grew to
       0.682 nH and the stages were re-centred. The specification's 10 dB
       holds at every corner (10.45 dB least, at slow_hot). The 11 dB target
       misses at slow_hot and at the grid points that the grid note lists,
       after the attempts in the failure note "S21 target on the compact
       core".
     - ``s21`` row; ``make grid``; pending row ``targets:s21_grid``
   * - 21
     - NF exceeds 5.0 dB at slow_hot and at hot points with typical HBTs.
     - high
     - The compact tank cut L_C1's loss from 0.46 to 0.28 of F - 1 at
       slow_hot (noise table in the RF stages note). NF is 4.79 dB at
       slow_hot and 3.93 dB at tt.
     - ``nf`` row; ``make grid`` against 4.8 dB
   * - 22
     - No row judges mismatch on the RF path, and one of five samples at
       slow_hot has S21 under 10 dB.
     - medium
     - Own rows on S21 over 5 samples at slow_hot and fast_cold and on NF
       over 5 samples at slow_hot. Both are met (S21 10.12 dB least, NF
       4.90 dB greatest).
     - own rows ``s21_mismatch`` and ``nf_mismatch``
   * - 23
     - A noise run's operating point settles in the core's zero state on one
       mismatch sample, so the sample gives no figure.
     - medium
     - Every RF bench reaches its operating points by a transient start of
       the supplies (``bench/start_supplies.sp``). The trim search's guard
       still voids a sample whose core stays off.
     - ``nf_mismatch``: all 5 samples give a figure
   * - 24
     - The drawn core's wiring puts 24 fF on the tank, 22 fF behind C_IN and
       62 fF on the follower's output, because Qr1 was interleaved with Q1
       and the buses ran beside the tank.
     - high
     - Q1 at the least clean pitch with Qr1 split over its two ends, the
       tank on TopMetal1 straight over Q1's collectors, a small C_IN and R_O.
       The tank carries 9.81 fF, the base side 7.45 fF and the output node
       24.70 fF.
     - own rows ``tank_wiring``, ``follower_base_wiring`` and
       ``follower_output_wiring`` in ``signoff/lna_core.toml``
   * - 25
     - The iref_ef cells run in triode at every corner, so IC2 follows VDD
       rather than the code.
     - high
     - L_E2 of 0.2 nH and IC2 of 3.5 mA lower the cells' drain. At code 1000
       they keep 25 mV at tt and 182 mV at fast_cold. The 1.08 V corners
       are printed (case 32).
     - own row ``bias_dac_headroom_ef``; printed rows
       ``bias_dac_headroom_ef_slow`` and ``bias_dac_headroom_ef_hi``
   * - 26
     - IC2 rests on L_E2's DC resistance in the bench model, which a real
       inductor lacks.
     - high
     - L_E2 is 0.2 nH, so its DC share is small. A bench inductor model with
       ind_q10's impedance at 28 GHz and a tenth of its DC resistance moves
       IC2 by 1.96% and gives 5.55 mW at tt.
     - own rows ``ic2_inductor_dc`` and ``power_inductor_dc``
   * - 27
     - The pending reason for nf quoted a superseded schematic figure.
     - low
     - The nf row is met and has left the pending list. Every pending
       reason and failure note quotes its run.
     - ``signoff/pending``
   * - 28
     - The model ties IC2 to IC1, so it misses IC2's fall at 1.08 V.
     - medium
     - IC2 has its own law, fitted from the bias chain against code and
       VDD. At tt and 1.08 V, off the fit, the model's S21 is 0.09 dB and
       its IE2 0.86% from the transistors.
     - own rows ``model_off_fit`` and ``model_ic2_off_fit``
   * - 29
     - bias_drift_pct is measured before any stimulus, and what ic1_source
       checks is not said.
     - low
     - The drift compares IC1 before the tone with IC1 3 ns after it. The
       README says that ic1_source checks that the input's DC block is in
       place and open at DC.
     - ``function`` bench; README
   * - 30
     - The tone's gain window starts before the envelope has settled.
     - low
     - ``etavolt.tone`` takes the gain over the settled cycles only.
     - ``function`` rows; ``tests/test_tone.py``
   * - 32
     - At 1.08 V and -20 C with slow HBTs no sizing saturates the iref_ef
       cells.
     - high
     - Their margin is printed at the slow corners, and IC2 there (2.2 to
       2.6 mA) is the floor at which S21, NF and K are judged.
     - printed rows; ``s21``, ``nf`` and ``k`` at slow_cold and slow_hot
   * - 33
     - A window on IC2 across the grid cannot hold, because IC2 is PTAT by
       design.
     - medium
     - IC2 is recorded at every grid point and judged through the RF rows.
     - grid note
   * - 34
     - On-chip degeneration large enough to make IC2 independent of the
       inductor's DC resistance does not fit the reference stack.
     - high
     - The inductor's DC share was made small instead (case 26).
     - ``ic2_inductor_dc``, ``power_inductor_dc``
   * - 35
     - The cells' margin at code 1111 at tt and the on-chip drop of case 34
       cannot both hold.
     - high
     - The row sits at code 1000 at tt and fast_cold. Code 1111 is printed
       (-15 mV at tt).
     - ``bias_dac_headroom_ef``, ``bias_dac_headroom_ef_hi``
   * - 38
     - With the wiring taken away, the core's K falls to -2.5 near 40 GHz,
       so stability rests on the wiring.
     - high
     - R_O of 7.3 ohm and two Q2 units were chosen on the compact
       extraction with the schematic checked beside it. K at tt is 4.17 on
       the extraction, and the grid note records K from 1 to 60 GHz with
       the schematic's beside it.
     - ``k`` and ``delta`` rows; grid note

Review of the drawn macro
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 49
     - The macro's wiring on the RF pins (3.8 fF on the tank) put S21 at
       8.13 dB at slow_hot, unseen because the fixture left those pins
       bare and the macro's extraction joined Q1 into one Nx = 8 device.
     - high
     - Fixture loads every RF pin, units are written as drawn, Q1 has
       seven units, L_C1 is 0.665 nH.
     - ``s21``, ``npn_forms``, ``macro_s21``; grid note
   * - 50
     - The datasheet named no condition on the vss return, whose inductance
       drops K below 1, nor how the trimmed word reaches the pins after
       power-up, since the controller resets to 1000.
     - medium
     - The datasheet states both conditions.
     - datasheet, pins and operating conditions
