Attempts at the iref_ef headroom
================================

Design
------

The iref_ef cells of ``trim_dac`` are PMOS copies of pbias. Their drain is the
follower's reference in ``ef_stage``, whose voltage is

.. code-block:: text

   V(iref) = VBE(Qr2) + Iref * R_Er2 + IB(Qr2) * R_BR2
           = VBE(Q2) + IE2 * (R_O + R_LE2 + R_E2) + IB(Q2) * R_B2

where R_LE2 is the DC resistance of L_E2 (15.8 ohm). The cells stay in
saturation only while V(iref) is below the supply less their saturation
voltage. The failure note "Headroom of the iref_ef output at slow corners"
describes the failure.

Failure
-------

With the sizes of that note, margin_ef_hi (code 1111) is -0.057 V at tt,
-0.110 V at slow_hot and -0.070 V at slow_cold, and IC2 at slow_hot falls to
2.92 mA. Five changes to ``ef_stage``, ``trim_dac`` and ``bias_ptat`` were
tried, the first four re-centred so that IC2 at tt stays at 4.67 mA on the
schematic. None brings
margin_ef_hi to 0 V at slow_hot or slow_cold, and those that come nearest
cost S21 at fast_cold.

Cause
-----

IC2 at tt is held, so the second line of the equation fixes V(iref) at tt
whatever the reference does. Only the drops on Q2's side can lower it. At tt
and code 0110 the trim bench's operating point puts V(iref) at 1.100 V, made
of Q2's VBE (0.902 V), 0.109 V across the emitter resistances and 0.088 V
across R_B2 (Q2's beta is about 520). The emitter's share is 74 mV across
R_LE2, 23 mV across R_E2 and 12 mV across R_O. R_LE2 is the inductor's own
loss and R_O holds the follower's output resistance positive, so R_E2 and R_B2
are the levers left.

At slow_hot the supply is 1.08 V and the cells need 0.143 V, so V(iref) may
reach 0.937 V. Qr2's VBE alone is 0.77 V there, which leaves about 0.17 V for
R_Er2 and R_BR2. In saturation the cell would carry 2.89 times iref_cb, that is
392 uA at code 1111, against 206 uA today. The cells sag until the reference
fits under them, so margin_ef_hi understates the shortfall, and most of any
drop that is removed goes into a higher current rather than into margin.
Attempt 1 shows this. Its 24 mV raise iref_ef at slow_hot by 13 uA and the
margin by only 3 mV.

Attempts
--------

Every attempt was made on a copy of the tree. The bias figures come from
``signoff sim --schematic --samples 0 signoff/etavolt.toml bias_chain
--corner CORNER``, IC2 and power from ``signoff sim --schematic --samples 0
signoff/etavolt.toml trim --corner tt``, all run on 2026-12-24. The schematic
of ``lna_core`` carries no wire loads, so the RF benches were run on the
extracted core instead (``signoff sim --samples 0 signoff/etavolt.toml sparam
--corner CORNER`` and the same for ``noise``, also on 2026-12-24). For those,
the ``lna_core`` cell names the Magic netlist of the drawn core through
``extracted``, with the attempt's resistor sizes written into it, so the
parasitic capacitance is that of the present layout. The layout itself was not
redrawn. Resistor values are from the kit's rppd model at tt.

Attempt 1
^^^^^^^^^

R_E2 was cut from 5 ohm to 0.5 ohm (``w=400u``) and R_Er2 re-centred from 871
to 766 ohm. The bypass C_F2 was kept. The margin rises by 12 mV at tt, 3 mV
at slow_hot and 4 mV at slow_cold. S21 rises by up to 0.08 dB, power by
0.01 mW and NF at slow_hot by 0.005 dB. Only S22 at slow_hot, a stretch row,
loses 0.16 dB. The change costs almost nothing, but it gains too little.

Attempt 2
^^^^^^^^^

R_B2 was cut from 9.88 kohm to 2.58 kohm (``l=4.797u``) and R_BR2 from 135 to
34.0 kohm in proportion, with R_Er2 re-centred to 713 ohm. The margin rises by
50 mV at tt, 23 mV at slow_hot and 15 mV at slow_cold. IC2 at slow_hot
recovers from 2.92 to 4.02 mA, which lifts S21 there by 0.5 dB. R_B2 now loads
the tank, however. S21 falls by 0.7 dB at tt and to 9.45 dB at fast_cold,
below the specification's 10 dB, and NF at slow_hot rises from 5.33 to
5.53 dB. IC2 at fast_cold falls from 4.94 to 4.35 mA.

Attempt 3
^^^^^^^^^

Attempts 1 and 2 were combined, with R_Er2 re-centred to 632 ohm. This gives
the best margins, +0.016 V at tt, -0.079 V at slow_hot and -0.048 V at
slow_cold, and it fails S21 at fast_cold (9.47 dB) for the same reason as
attempt 2.

Attempt 4
^^^^^^^^^

On attempt 3, every iref_ef cell was made 1.5 times wider, R_BR2 cut to
22.7 kohm and R_Er2 re-centred to 380 ohm. The margin at slow_hot became
-0.082 V, no better, and power at tt rose to 7.04 mW. This follows from the
cause above. A larger reference current leaves V(iref) at tt where Q2's side
puts it and only moves VT ln 1.5 from R_Er2 into Qr2's VBE. The slow_cold run
was voided, because the operating point failed (dynamic gmin stepping) and
the fallback left the core in its zero state.

Attempt 5
^^^^^^^^^

On attempt 1, the core's PMOS diode, its mirror, the sense device and every
DAC cell were made four times wider to lower their saturation voltage. The
saturation voltage fell only from 0.143 to 0.128 V at slow_hot and from 0.122
to 0.108 V at tt, because the cells approach weak inversion. margin_ef_hi
became -0.099 V at slow_hot. iref_cb rose by 0.7% at tt and the pre-trim IC1
error from 2.15% to 3.02%, so the iref_cb path moves. R_Er2 was not
re-centred (IC2 at tt is 4.79 mA), and the RF benches were not run.

Bound of the resistor route
^^^^^^^^^^^^^^^^^^^^^^^^^^^

As a bound and not a design, attempt 3 was rerun with R_B2 at 100 ohm,
R_BR2 at 2.58 kohm and R_Er2 re-centred to 589 ohm. A base feed that low
shorts the tank. Even so, margin_ef_hi was +0.047 V at tt, -0.052 V at
slow_hot, -0.037 V at slow_cold and +0.167 V at fast_cold. No sizing of
R_E2, R_B2 and R_BR2 closes the shortfall.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Baseline
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - Attempt 4
     - Attempt 5
   * - R_E2 (ohm)
     - 5.0
     - 0.50
     - 5.0
     - 0.50
     - 0.50
     - 0.50
   * - R_B2 / R_BR2 (kohm)
     - 9.88 / 135
     - 9.88 / 135
     - 2.58 / 34.0
     - 2.58 / 34.0
     - 2.58 / 22.7
     - 9.88 / 135
   * - R_Er2 (ohm)
     - 871
     - 766
     - 713
     - 632
     - 380
     - 766
   * - margin_ef, tt (V)
     - -0.033
     - -0.014
     - 0.031
     - 0.053
     - 0.051
     - -0.009
   * - margin_ef, slow_hot (V)
     - -0.102
     - -0.098
     - -0.072
     - -0.062
     - -0.066
     - -0.092
   * - margin_ef, slow_cold (V)
     - -0.063
     - -0.058
     - -0.042
     - -0.033
     - void
     - -0.055
   * - margin_ef, fast_cold (V)
     - 0.113
     - 0.139
     - 0.163
     - 0.183
     - 0.183
     - 0.148
   * - margin_ef_hi, tt (V)
     - -0.057
     - -0.045
     - -0.007
     - 0.016
     - 0.014
     - -0.042
   * - margin_ef_hi, slow_hot (V)
     - -0.110
     - -0.107
     - -0.087
     - -0.079
     - -0.082
     - -0.099
   * - margin_ef_hi, slow_cold (V)
     - -0.070
     - -0.067
     - -0.055
     - -0.048
     - void
     - -0.063
   * - margin_ef_hi, fast_cold (V)
     - 0.068
     - 0.097
     - 0.125
     - 0.149
     - 0.150
     - 0.104
   * - iref_ef at code 1111, slow_hot (uA)
     - 205.9
     - 219.3
     - 290.1
     - 309.5
     - 454.1
     - 224.3
   * - margin_cb_hi, slow_cold (V)
     - 0.082
     - 0.082
     - 0.081
     - 0.081
     - void
     - 0.090
   * - IC2, tt, schematic (uA)
     - 4672
     - 4673
     - 4673
     - 4672
     - 4674
     - 4795
   * - Power, tt, schematic (mW)
     - 6.84
     - 6.85
     - 6.86
     - 6.86
     - 7.04
     - 7.01
   * - Power, tt, extracted (mW)
     - 6.88
     - 6.89
     - 6.86
     - 6.86
     - 7.04
     - not run
   * - IC2, slow_hot, extracted (uA)
     - 2924
     - 3028
     - 4015
     - 4197
     - 4235
     - not run
   * - S21 least, tt (dB)
     - 11.11
     - 11.13
     - 10.37
     - 10.38
     - 10.38
     - not run
   * - S21 least, slow_hot (dB)
     - 10.14
     - 10.22
     - 10.64
     - 10.72
     - 10.74
     - not run
   * - S21 least, slow_cold (dB)
     - 11.17
     - 11.24
     - 10.52
     - 10.58
     - 10.58
     - not run
   * - S21 least, fast_cold (dB)
     - 10.18
     - 10.19
     - 9.45
     - 9.47
     - 9.46
     - not run
   * - S22 worst, slow_hot (dB)
     - -8.14
     - -7.98
     - -7.25
     - -7.11
     - -7.08
     - not run
   * - NF, tt (dB)
     - 4.49
     - 4.49
     - 4.63
     - 4.63
     - 4.63
     - not run
   * - NF, slow_hot (dB)
     - 5.33
     - 5.33
     - 5.53
     - 5.54
     - 5.54
     - not run

The baseline's schematic figures agree with the failure note "Headroom of the
iref_ef output at slow corners" to within 1 mV. S11 stays at -11.2 dB or
below, K at 2.5 or above and |delta| at 0.89 or below in every run.
bias_start_draw and bias_release move by less than 0.01 uA and 0.005 us,
except in attempt 4, where bias_release at slow_hot rises from 0.109 to
0.143 us. The trim code at tt is 0110 in every run.

Best figure
-----------

The best margins are those of attempt 3: +0.016 V at tt, -0.079 V at
slow_hot, -0.048 V at slow_cold and +0.149 V at fast_cold, with S21 at
fast_cold below the specification's 10 dB. Of the changes that hold every
row, attempt 1 is the best, with -0.045 V, -0.107 V, -0.067 V and
+0.097 V.

Fix
---

The later change of the bias architecture lowered IC2 and the inductor's DC
share instead of the reference's drops: L_E2 of 0.2 nH, two Q2 units and IC2
near 3.1 mA at tt. margin_ef_mid is then 0.041 V at tt and 0.198 V at
fast_cold, and the failure note "Headroom of the iref_ef output at slow
corners" gives the figures at every corner. R_E2 was kept at 5 ohm, because
attempt 1's gain is small and R_E2 helps hold IC2 when the inductor's DC
resistance changes.
