Headroom of the iref_ef output at slow corners
==============================================

Design
------

Each output of ``trim_dac`` is a PMOS copy of pbias and must stay in
saturation, so that its current follows the code and not the supply. The
drain of the iref_ef cells sits at the voltage of the follower's reference
(VBE of Qr2, the drop across R_Er2 and the base current's drop across its base
resistor).

Failure
-------

With the real ``ef_stage`` as its load, the ``bias_chain`` bench shows the
iref_ef cells in the linear region. With the first cut of ``ef_stage`` this
happened at both slow corners only. With its final RF sizes (874 ohm of R_Er2
and a 137 kohm base resistor for Qr2) it happens at tt as well, and at the
slow corners iref_ef no longer follows the code. The iref_cb cells, which set
IC1, keep their margin.

.. list-table::
   :header-rows: 1

   * - Figure, final ``ef_stage``
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - vds_ef at code 1000 (V)
     - 0.088
     - 0.040
     - 0.038
     - 0.217
   * - vdsat_ef (V)
     - 0.122
     - 0.143
     - 0.101
     - 0.104
   * - margin_ef at code 1000 (V)
     - -0.034
     - -0.102
     - -0.063
     - 0.113
   * - margin_ef_hi at code 1111 (V)
     - -0.058
     - -0.110
     - -0.070
     - 0.067
   * - iref_ef at code 1000 (uA)
     - 283.5
     - 200.8
     - 162.7
     - 290.6
   * - iref_ef at code 1111 (uA)
     - 304.6
     - 205.6
     - 168.5
     - 339.7
   * - iref_ef / iref_cb at code 1000
     - 2.62
     - 1.74
     - 2.07
     - 2.82
   * - margin_cb_hi at code 1111 (V)
     - 0.207
     - 0.101
     - 0.083
     - 0.314

Run: ``signoff sim -j 2 signoff/etavolt.toml bias_chain --corner
tt,slow_hot,slow_cold,fast_cold``, with the drawn ``lna_core`` extracted
(capacitance only). The schematic of the same sizes gave the same figures to
within 1 mV and 0.5 uA.

The cells' ratio is 2.89 when they are saturated, as at fast_cold. At
slow_hot iref_ef is 40% below that at code 1000 and rises by only 2% from
code 1000 to 1111, so IC2 is low there by about as much and the trim no longer
moves it. With the first cut of ``ef_stage`` the same bench showed a margin
of -0.043 V at slow_hot and +0.007 V at slow_cold at code 1000, and iref_ef
7% low at slow_hot.

Cause
-----

The saturation voltage of every DAC cell equals that of the core's PMOS
diode, because they share pbias at the same length. It is 0.10 V to 0.14 V
across the corners and cannot be lowered by widening the DAC alone. The
follower's reference needs VBE of Qr2, 0.26 V across R_Er2 and the base
resistor's drop, which leaves the cells 0.04 V at slow_hot against the 0.14 V
that they need.

Fix
---

Fixed at tt and fast_cold, and bounded at the slow corners. The five changes
described in the failure note "Attempts at the iref_ef headroom" held IC2 at
4.7 mA and could not close it. The follower now runs with L_E2 of 0.2 nH
(3.5 ohm at DC in the bench instead of 15.8 ohm), two Q2 units and IC2 near
3.1 mA at tt, so the drops under Q2 are smaller, and the bias_chain bench
loads the DAC through the bench inductors. The section Follower bias of the RF
stages note gives the sizes. From ``signoff sim -j 1 --out DIR
signoff/etavolt.toml bias_chain --corner CORNER`` on 2026-12-24:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - margin_ef_mid at code 1000 (V)
     - 0.041
     - -0.087
     - -0.040
     - 0.198
   * - margin_ef_hi at code 1111 (V)
     - 0.001
     - -0.098
     - -0.054
     - 0.165
   * - iref_ef at code 1000 (uA)
     - 304.0
     - 243.5
     - 199.5
     - 295.6

The row ``bias_dac_headroom_ef`` holds margin_ef_mid at tt and fast_cold. At
1.08 V, VBE(Q2) alone leaves the cells too little at any size, so the slow
corners and code 1111 are printed by stretch rows, and IC2 after trim is
2.17 mA at slow_cold and 2.46 mA at slow_hot in the sparam bench.
