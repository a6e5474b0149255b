Bias loop stability
===================

The PTAT core of ``bias_ptat`` is a closed loop. The PMOS diode on pbias
mirrors the core current through ``xmp_base`` into the unit side (16
npn13G2 of Nx = 1, diode-connected at node ``base``). Node ``base`` drives the
eight-times side (16 npn13G2 of Nx = 8) with ``xr_ptat`` in its emitter, and
that side's collectors return the current to the PMOS diode. A rise of pbias
cuts the mirror current, lowers ``base``, cuts the eight-times side's
current and lets pbias rise further, so the loop is positive feedback.

Around the loop the gain is the degenerated transconductance of the
eight-times side over the unit side's, because both PMOS devices cancel and
both npn sides carry the same current. With gm·R equal to ln 8 at the
operating point, the loop gain at DC is 1/(1 + ln 8), which is 0.325 or
-9.77 dB, whatever the process, supply and temperature. The gain falls from
there above about 10 MHz, set by the gate capacitance on pbias.

Why the row is a gain margin
----------------------------

A phase margin is read where the loop gain crosses unity. This loop's gain
stays below unity at every frequency, so no such crossing exists and no phase
margin can be given. For a positive-feedback loop the critical point is a
gain of +1 at 0 degrees. A loop whose magnitude never reaches 1 cannot
encircle that point, so the core is stable as long as the magnitude stays
below 1 everywhere. The row ``bias_loop_margin`` therefore asks the peak loop
gain to sit at least 6 dB below unity at every frequency, at codes 0000 and
1111, and at every corner. The phase at the peak is printed beside it
(``peak_phase_deg``). It is within 0.01 degree of 0, which shows that the peak
is the DC gain and lies on the direction of the critical point.

The target of 45 degrees of phase margin was written for a negative-feedback
loop that crosses unity. It cannot be applied here, and the gain margin
stands in its place. Note that a gain margin of 9.7 dB means the core would
need about three times its loop gain before it could latch or oscillate.

How the loop is opened
----------------------

The bench ``bias_loop`` (``python -m etavolt.bias_loop``) copies
``bias_ptat`` from the netlist that signoff writes and opens it at the gate of
``xmp_base``, where no DC current flows, so the break is exact. A replica of
``xmp_base`` with its gate on pbias keeps the gate load on pbias, and its drain
follows ``base`` through a controlled source, so that its gate-drain
capacitance sees the same signal as the real device. An inductor of 1 MH from
pbias to the opened gate closes the loop at DC, so the operating point is the
real one, and a 1 F capacitor injects the AC signal into the gate. The loop
gain is v(pbias)/v(gate) from 1 kHz to 10 GHz. The DAC and both RF stages are
placed as the DAC's load, with the RF nodes at their DC levels, and the run is
repeated at codes 0000 and 1111. The command fails if either copy of the core
sits in its zero state, if an operating point falls back to a transient op,
if an opened gate sits more than 1 mV from its driver, or if ngspice reports
an error. The deck runs with ``reltol=1e-4`` and ``gmin=1e-10``, because the
operating point fails without them at some corners.

The start-up circuit has a loop of its own. pbias drives ``xmp_sense``, the
sense node drives the inverter, and its output ``kick`` drives ``xmn_kick``,
which pulls pbias. This loop is negative feedback while the core is off. The
same bench opens it at the gate of ``xmn_kick`` in a second copy of the core
and reports its peak gain as ``startup_peak_db``. With the core running,
``kick`` sits at vss and ``xmn_kick`` is off, so the loop is open in effect
(about -97 dB). The row ``bias_startup_loop_margin`` holds it at least 6 dB
below unity. While the core is starting, both loops act at once. That case is
covered by transients rather than by AC runs, the supply ramp of ``startup``
and the release from the zero state in ``bias_chain``.

Loop results
------------

The figures in this note come from the integrated circuit: the drawn
``lna_core`` extracted with capacitance only, and ``bias_ptat`` and
``trim_dac`` as schematic with estimated wire loads. The worst code of each
corner is given, and the two codes differ by under 0.01 dB in gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Core loop gain at 1 kHz (dB)
     - -9.77
     - -9.74
     - -9.73
     - -9.80
   * - Core peak gain (dB)
     - -9.77
     - -9.74
     - -9.73
     - -9.80
   * - Phase at the peak, ``peak_phase_deg`` (deg)
     - -0.007
     - -0.007
     - -0.007
     - -0.007
   * - ``bias_loop_margin`` (dB, at least 6)
     - 9.77
     - 9.74
     - 9.73
     - 9.80
   * - Core loop 3 dB bandwidth (MHz)
     - 8.1
     - 9.0
     - 9.9
     - 8.7
   * - ``bias_startup_loop_margin`` (dB, at least 6)
     - 97.7
     - 97.2
     - 97.4
     - 98.4

Run: ``signoff sim -j 2 signoff/etavolt.toml bias_loop --corner
tt,slow_hot,slow_cold,fast_cold``.

Supply step
-----------

The bench ``supply_step`` powers the whole LNA up at code 1000, then steps
VDD by 0.12 V in 1 ns and back 5 us later. The step goes up from 1.08 V and
1.2 V and down from 1.32 V, so that it stays inside the supply range. VDD feeds the core and the DAC,
while VCC holds, so the VCC current is IC1 alone and follows the bias.
``python -m etavolt.supply_step`` finds both edges and reports, over both,
the settling time to within 1% of the final IC1 (``settle_ns``), the largest
excursion (``peak_pct``), the largest swing back past the final value after
the excursion (``rebound_pct``) and the DC shift (``shift_pct``). A rebound
larger than the 1% band would be ringing, so ``supply_step_ringing`` holds it
at 1% or less, and ``supply_step_settle`` holds the settling at 1 us or less.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - ``settle_ns`` (at most 1000)
     - 104.1
     - 123.1
     - 193.2
     - 93.1
   * - ``rebound_pct`` (at most 1)
     - 0.013
     - 0.015
     - 0.016
     - 0.017
   * - ``peak_pct``
     - 13.2
     - 10.7
     - 16.4
     - 15.3
   * - ``shift_pct``
     - 2.16
     - 2.29
     - 3.97
     - -2.67
   * - IC1 after the step (uA)
     - 548.9
     - 582.7
     - 396.0
     - 521.9

Run: ``signoff sim -j 2 signoff/etavolt.toml supply_step --corner
tt,slow_hot,slow_cold,fast_cold``.

IC1 returns to its band without a swing back, which agrees with a loop whose
gain never reaches unity. The excursion itself is large because the 1 ns edge
reaches the PMOS sources before pbias can follow through its gate
capacitance. It is gone within 200 ns at every corner.

Start-up and release
--------------------

The bench ``bias_chain`` runs the core and the DAC with both RF stages as the
DAC's load. ``istart_ua`` is the start-up circuit's draw once the core runs,
and ``release_us`` is the time from releasing pbias, held at vdd for 1 us by a
bench switch, to 90% of the final iref_cb. ``margin_cb_hi`` is the
drain-source voltage of the iref_cb base cell above its saturation voltage at
code 1111, which must stay positive so that IC1 follows the code. The supply
ramp of the ``startup`` bench gives ``settle_us``, ``ic1_ua`` and
``ripple_pct`` at code 1000.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - ``bias_start_draw``, istart_ua (uA)
     - at most 2
     - 0.60
     - 0.34
     - 0.48
     - 0.96
   * - ``bias_release``, release_us (us)
     - at most 2
     - 0.017
     - 0.108
     - 0.124
     - 0.008
   * - ``bias_dac_headroom``, margin_cb_hi (V)
     - at least 0
     - 0.207
     - 0.101
     - 0.083
     - 0.314
   * - ``startup``, settle_us (us)
     - at most 2
     - 0.117
     - 0.216
     - 0.433
     - 0.145
   * - ``startup_current``, ic1_ua (uA)
     - at least 300
     - 548.9
     - 582.7
     - 396.0
     - 521.9
   * - ``bias_stability``, ripple_pct (%)
     - at most 1
     - 0.00003
     - 0.00003
     - 0.00004
     - 0.00003

Runs: ``signoff sim -j 2 signoff/etavolt.toml bias_chain startup --corner
tt,slow_hot,slow_cold,fast_cold``.

Note that the iref_ef cells of the DAC are not held by a row. With the final
``ef_stage`` they leave saturation at tt and at both slow corners, as the note
Headroom of the iref_ef output at slow corners records.

Crossings
---------

The same benches ran at the six crossings of ``bench/crossings.toml``, which
the sign-off corners do not hold. Every row holds there as well.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``bias_loop_margin`` (dB)
     - ``bias_startup_loop_margin`` (dB)
     - ``settle_ns``
     - ``rebound_pct``
     - istart_ua
     - release_us
     - margin_cb_hi (V)
     - ``startup`` settle_us
   * - slow_cold_hv
     - 9.75
     - 98.3
     - 128.8
     - 0.024
     - 0.73
     - 0.014
     - 0.314
     - 0.055
   * - fast_hot_lv
     - 9.80
     - 97.2
     - 93.0
     - 0.013
     - 0.46
     - 0.067
     - 0.103
     - 0.243
   * - slowhbt_fastrc_cold
     - 9.72
     - 97.5
     - 192.6
     - 0.013
     - 0.48
     - 0.130
     - 0.076
     - 0.467
   * - slowhbt_fastrc_hot
     - 9.73
     - 97.3
     - 112.2
     - 0.014
     - 0.34
     - 0.111
     - 0.091
     - 0.282
   * - fasthbt_slowrc_cold
     - 9.80
     - 98.1
     - 107.0
     - 0.015
     - 0.97
     - 0.007
     - 0.322
     - 0.076
   * - fasthbt_slowrc_hot
     - 9.82
     - 97.7
     - 97.2
     - 0.011
     - 0.67
     - 0.011
     - 0.345
     - 0

Runs: ``signoff sim -j 2 bench/crossings.toml bias_loop supply_step
bias_chain startup --corner
slow_cold_hv,fast_hot_lv,slowhbt_fastrc_cold,slowhbt_fastrc_hot,fasthbt_slowrc_cold,fasthbt_slowrc_hot``.
