Trim range used up by the PTAT pair and the DAC's top
=====================================================

Failure
-------

In the 20-sample ``trim`` runs of the first cut, IC1 before trim ran from
-18.4% (slow_cold) to +21.7% (fast_cold), and the codes from 0010 to 1111.
The DAC reached only +20.6% above code 1000, so a slow sample a little further
out would have ended at 1111 with IC1 short of the target.

Cause
-----

The rppd corner moves IC1 by -9% (slow) and +11% (fast) against tt, and
mismatch adds a spread with a sigma of 3.8% (schematic, operating point at
code 1000, 100 seeds at tt). Half of that variance came from the core's
8 + 8 npn13G2 pair, whose delta-VBE drifts by 2.6% sigma because each
instance draws its own 10% area error. The other half is Q1's own mirror. The
DAC put 8 of its 15 steps below code 1000, where fast samples need only 5.

Attempt 1
---------

The core pair became 16 + 16 instances and its rppd four times the area. The
DAC base became 22 units against 8 for bit 3, so code 1000 stayed nominal with
an LSB of 3.3% and a span of -26.7% to +23.3%. The search target moved to
528.7 uA, half an LSB above nominal.

The 20-sample runs then ended at codes 1010 to 1101 at slow_cold and 0100 to
0111 at fast_cold, every sample within 1.70% after trim.

Runs: ``signoff sim -j 2 signoff/etavolt.toml trim --corner slow_cold
--samples 20``, and the same with ``--corner fast_cold``.

This was not enough for 300 samples. Over 100 seeds of the operating point,
IC1 before trim had a mean of -10.9% at slow and +8.9% at fast, with a sigma
of 3.0%. A slow sample reaches 1111 once it is 17.6% low, only 2.2 sigma below
the slow mean, while a fast sample would have to be 32.6% high to reach 0000.
Because the steps are equal in current, the eight codes below 1000 spanned
26.7% and the seven above it only 23.3%, against needs of -8% and +12% at the
corner means. The step also grows to 1/23 of the current at code 0001, so a
target half an LSB (1.67%) above nominal leaves a sample at code 0011 up to
2.2% low and one at code 0001 up to 2.6% low.

Attempt 2
---------

The DAC base became 24 units, so the nominal 30 units fell at code 0110 and
the span was -20% to +30% of nominal. The target became 529.9 uA, 1.9% above
nominal, because the step grows to 1/25 of the current at code 0001. With the
first cut of ``cb_stage`` (Q1 of 8 units against Qr1 of 2), 300 samples at
slow_cold ended at codes 0111 to 1100 and 300 at fast_cold at 0001 to 0110,
with every sample within 2.00% after trim (run A of the Trim range note).

Once ``cb_stage`` moved to Qr1 of 4 units at 26 uA each, with 87 mV of
degeneration against about 60 mV under Q1, the same DAC left 14% of the samples beyond
2% after trim. The estimate came from IC1 against code at tt, slow and fast
with the new stage (operating points, 27 C, 1.2 V, no mismatch) and a 3%
mismatch sigma. IC1 then moved by 21.8 uA a code at nominal, 4.2% instead of
the DAC's 3.3%.

Cause
-----

A mirror whose reference runs at a lower density than its output needs more
degeneration on the reference side, and then its output grows faster than its
input, by about (VT + 87 mV)/(VT + 60 mV) in relative terms. The operating
points gave 1.27 at nominal. Each DAC step is larger by that factor in IC1,
and the error after trim spreads with it.

Attempt 3
---------

The DAC now has 37 units at nominal (code 0111) on a base of 30, so its LSB is
2.7% of nominal and about 3.4% in IC1. The target is 530.1 uA, 1.94% above
nominal. With IC1 against code from the same operating points, a 3% sigma
leaves about 6 samples in 10000 beyond 2% and under 1 in 10000 at 0000 or
1111. IC1 before trim is taken at code 0111.

With the final RF sizes, 300 samples at slow_cold ended at codes 0111 to 1100
and 300 at fast_cold at 0001 to 0110. No sample ended at 0000 or 1111, and the
worst errors after trim were +1.92% and -1.93% (run B of the Trim range note,
``make trim300``).
