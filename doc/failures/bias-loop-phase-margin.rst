Phase margin of the PTAT loop
=============================

Design
------

The core of ``bias_ptat`` closes one loop through its PMOS mirror and its two
npn13G2 sides. The design review asked for the loop's gain and phase margin
from a loop-breaking AC run, with at least 45 degrees of phase margin as the
stated target.

Failure
-------

The target cannot be measured. The loop is positive feedback with a DC gain
of 1/(1 + ln 8), and its gain never reaches unity, so it has no crossover at
which a phase margin could be read. The ``bias_loop`` bench, run at every
corner at codes 0000 and 1111, printed a peak loop gain between -9.80 dB
(fast_cold) and -9.73 dB (slow_cold), always at the lowest frequency of the
sweep (1 kHz), with a phase there within 0.01 degree of 0.

Run: ``signoff sim -j 2 signoff/etavolt.toml bias_loop --corner
tt,slow_hot,slow_cold,fast_cold``.

Fix
---

The row ``bias_loop_margin`` holds the peak loop gain at least 6 dB below
unity at every frequency. For a loop that never reaches a gain of 1 this
margin is the whole stability criterion, because the loop cannot encircle the
critical point. The phase at the peak is printed as ``peak_phase_deg`` so that
you can see where the peak lies against that point. The Bias loop stability
note explains the loop and gives the figures.
