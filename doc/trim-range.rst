Trim range
==========

IC1 is the PTAT core's current, scaled by ``trim_dac`` and mirrored by Q1's
reference array in ``cb_stage``. The production tester measures the VCC pin's
current, which is IC1 alone, at 27 C and 1.2 V, and the SAR keeps the largest
code whose current is not above the target. The specification's limit is 5%
after trim, and the design aims at 2% with no sample at 0000 or 1111.

DAC and target
--------------

Each output of ``trim_dac`` is a base cell of 30 units plus binary cells of 1,
2, 4 and 8 units, all PMOS copies of pbias. The nominal current is 37 units,
which is code 0111 (104 uA on iref_cb and 300 uA on iref_ef). One LSB is 2.7%
of the reference current at nominal.

Q1's mirror does not pass the reference current through at a fixed ratio.
Its four Qr1 units run at 26 uA against 65 uA in each Q1 unit, so the
reference side carries 87 mV of degeneration against about 60 mV under Q1
(R_E1 and L_E1's resistance). IC1 then grows faster than iref_cb, by about
(VT + 87 mV)/(VT + 60 mV) in relative terms, and each DAC step of 2.7% moves
IC1 by 3.4% at nominal, 1.27 times as much. The table gives IC1 against code
at tt, from operating points at 27 C and 1.2 V without mismatch.

.. list-table::
   :header-rows: 1

   * - Code
     - Units
     - IC1 at tt
     - IC1 against code 0111
     - Step to the next code, of IC1
     - Least error after trim at this code
   * - 0000
     - 30
     - 407.1 uA
     - -23.4%
     - 4.3%
     - -2.26%
   * - 0001
     - 31
     - 424.6 uA
     - -20.1%
     - 4.1%
     - -2.11%
   * - 0010
     - 32
     - 442.2 uA
     - -16.8%
     - 4.0%
     - -1.97%
   * - 0111
     - 37
     - 531.2 uA
     - 0
     - 3.4%
     - -1.39%
   * - 1000
     - 38
     - 549.1 uA
     - +3.4%
     - 3.3%
     - -1.30%
   * - 1111
     - 45
     - 676.1 uA
     - +27.3%
     -
     -

The SAR keeps the largest code whose IC1 is not above the target, so a sample
that ends at a code can lie up to one step below the target. The target is
530.1 uA, 1.94% above the nominal 520 uA. The error after trim then stays
between -1.97% and +1.94% at code 0010 and above, and reaches -2.11% at code
0001 and -2.26% at code 0000. A target half a step above nominal (1.7%)
would leave every code below 0100 able to end more than 2% low.

The span is placed for the process corners. Without mismatch, IC1 at code
0111 is +2.2% at tt, -7.8% at slow and +13.8% at fast, because the rppd sheet
resistance sets the PTAT current. Those nominal parts trim to codes 0110,
1010 and 0011. A slow part ends at 1111 only when IC1 before trim is below
-19.9%, 13% under the slow nominal, and a fast part ends at 0000 only above
+27.4%, 12% over the fast nominal. Note that a part that is never trimmed
runs at code 1000, 3.4% above nominal.

Where the spread comes from
---------------------------

The spread was split by device group. Operating points at code 0111, 27 C
and 1.2 V were run for 100 seeds at tt with the kit's mismatch models, with
mismatch switched off (the kit's ``mm_ok=0``) on every instance outside the
group under study. These were scratch copies of the final schematics, not a
bench of the project, so the figures are kept here and nowhere else.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - Sigma of IC1
     - Share of the variance
   * - everything
     - 2.98%
     - 100%
   * - core npn13G2 pair (``bias_ptat``, 16 + 16)
     - 2.17%
     - 53%
   * - Q1 and Qr1 npn13G2 (``cb_stage``, 8 + 4)
     - 1.86%
     - 39%
   * - core PMOS mirror and start-up
     - 0.55%
     - 3%
   * - Q1 mirror rppd (R_E1, R_Er1, R_B1, base resistor)
     - 0.47%
     - 3%
   * - core rppd (``xr_ptat``)
     - 0.30%
     - 1%
   * - DAC PMOS
     - 0.30%
     - 1%
   * - ``ef_stage``
     - 0
     - 0

The groups' variances add up to the whole within 0.1%. The two npn13G2
arrays carry 92% of it, because the kit draws each instance's area with a 10%
sigma whatever its Nx. Every error upstream of Q1's mirror reaches IC1
multiplied by the mirror's gain of about 1.27, so the core pair's 1.7% in the
PTAT current becomes 2.2% in IC1. The same study on the first cut of
``cb_stage`` (Qr1 of 2 units, mirror gain near 1.07) gave 2.97% in all, 2.50%
from Q1's mirror and 1.82% from the core pair. Going from 2 to 4 Qr1 units
thus cut the mirror's own part, and the larger mirror gain gave it back
through the core. Every MOS device and resistor together give under 0.9%.

300-sample runs
---------------

``make trim300`` runs the ``trim`` bench with 300 mismatch samples at
slow_cold and fast_cold, at 27 C and 1.2 V as in production, by
``signoff sim -j 2 --out build/trim300/CORNER signoff/etavolt.toml trim
--corner CORNER --samples 300``, and ``make trim300-report`` prints the
summary below from the run folders (``python -m etavolt.trim_range --samples
300 build/trim300/slow_cold build/trim300/fast_cold``). Each sample is one
seed of the kit's mismatch, and the seeds are the same at both corners. IC1
before trim is taken at code 0111. The error after trim is IC1 at the end of
the power-up transient against 520 uA.

Runs A to C were made while the ``trim`` bench still set the code with the
search of ``bench/trim_search.sp``. The bench now runs the trim controller's
RTL through d_cosim and powers up at its code, and run D, below the others,
repeats ``make trim300`` that way.

Run B is the schematic with estimated wire loads, before the drawn core was
integrated. It holds ``bias_ptat``, ``trim_dac`` and the search target as
described in this note, and ``cb_stage``, ``ef_stage`` and the bench
inductors at their final RF sizes (Q1 of 8 units, Qr1 of 4 units, Q2 of 3
units, L_E1 0.5 nH, L_C1 0.548 nH, L_E2 1.136 nH). Run A is an earlier
state, kept as a record: the first cut of ``cb_stage`` and ``ef_stage`` (Q1
of 8 units, Qr1 of 2 units), a DAC of 24 base units with nominal at 30 units
(code 0110), and a target of 529.9 uA. IC1 before trim in run A was taken at
code 0110.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run B, slow_cold
     - Run B, fast_cold
     - Run A, slow_cold
     - Run A, fast_cold
   * - IC1 before trim, least and greatest
     - -15.02% to +1.56%
     - +5.07% to +25.14%
     - -17.67% to -1.57%
     - +0.78% to +20.07%
   * - IC1 before trim, mean and sigma
     - -7.96%, 2.80%
     - +13.64%, 3.40%
     - -10.61%, 2.87%
     - +9.22%, 3.45%
   * - IC1 after trim, least and greatest
     - -1.22% to +1.92%
     - -1.93% to +1.93%
     - -1.27% to +1.90%
     - -2.00% to +1.89%
   * - Worst error after trim (sample)
     - +1.92% (13)
     - -1.93% (137)
     - +1.90% (78)
     - -2.00% (136)
   * - Samples beyond 2%, beyond 5%
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Samples at 0000 or 1111
     - 0
     - 0
     - 0
     - 0
   * - Failed samples
     - 0
     - 0
     - 0
     - 0

.. list-table:: Codes reached, samples of 300
   :header-rows: 1

   * - Code
     - Run B, slow_cold
     - Run B, fast_cold
     - Run A, slow_cold
     - Run A, fast_cold
   * - 0001
     -
     - 3
     -
     - 5
   * - 0010
     -
     - 37
     -
     - 29
   * - 0011
     -
     - 122
     -
     - 101
   * - 0100
     -
     - 106
     -
     - 125
   * - 0101
     -
     - 30
     -
     - 36
   * - 0110
     -
     - 2
     -
     - 4
   * - 0111
     - 3
     -
     - 5
     -
   * - 1000
     - 33
     -
     - 42
     -
   * - 1001
     - 96
     -
     - 93
     -
   * - 1010
     - 105
     -
     - 115
     -
   * - 1011
     - 53
     -
     - 39
     -
   * - 1100
     - 10
     -
     - 6
     -

No sample of either run reached 0000, 1101, 1110 or 1111. In run B the
fast_cold samples at 0001 and 0010, where the step is largest, stay within
2%, and the worst of them (sample 137, -1.93%) sits at the edge that the step
allows.

Run C repeats ``make trim300`` (with ``TRIM_OUT`` set to a folder of its own)
on the integrated circuit: the drawn ``lna_core`` extracted with capacitance
only, and ``bias_ptat`` and ``trim_dac`` as schematic with estimated wire
loads. The RF stages were still being tuned while it ran. Between its two
corners the layout was redrawn with a smaller input DC block and new values
of C_IN, R_S and R_O, and L_C1 and L_E2 changed in the bench. IC1's DC path
(Q1, Qr1, their resistors, R_B1 and L_E1) was the same in both corners and
the same as in run B. The extracted netlist orders its devices differently,
so each seed draws a different sample than in run B.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run C, slow_cold
     - Run C, fast_cold
   * - IC1 before trim, least and greatest
     - -16.81% to -1.02%
     - +2.94% to +22.38%
   * - IC1 before trim, mean and sigma
     - -7.96%, 2.72%
     - +13.71%, 3.22%
   * - IC1 after trim, least and greatest
     - -1.22% to +1.94%
     - -1.95% to +1.93%
   * - Worst error after trim (sample)
     - +1.94% (179)
     - -1.95% (53)
   * - Samples beyond 2%, beyond 5%
     - 0, 0
     - 0, 0
   * - Samples at 0000 or 1111
     - 0
     - 0
   * - Failed samples
     - 0
     - 0
   * - Codes reached (samples)
     - 0111 (1), 1000 (28), 1001 (95), 1010 (122), 1011 (45), 1100 (8),
       1101 (1)
     - 0001 (1), 0010 (35), 0011 (130), 0100 (106), 0101 (26), 0110 (2)

Run D is ``make trim300 TRIM_JOBS=7`` on 2026-12-24, on the design as
committed with this note on commit b8aef99: the drawn ``lna_core`` extracted with capacitance
only, the bias blocks as schematic, and the trim controller's RTL setting the
code through d_cosim in every sample. Each sample also runs the RF benches'
search, and the controller's code equals the search's in all 600 samples.
Its IC1 before trim matches run C at fast_cold, whose circuit was the same,
and differs at slow_cold, where run C's seeds drew on an earlier layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run D, slow_cold
     - Run D, fast_cold
   * - IC1 before trim, least and greatest
     - -16.77% to -0.83%
     - +2.94% to +22.38%
   * - IC1 before trim, mean and sigma
     - -7.94%, 2.64%
     - +13.71%, 3.22%
   * - IC1 after trim, least and greatest
     - -1.19% to +1.93%
     - -1.95% to +1.93%
   * - Worst error after trim (sample)
     - +1.93% (145)
     - -1.95% (53)
   * - Samples beyond 2%, beyond 5%
     - 0, 0
     - 0, 0
   * - Samples at 0000 or 1111
     - 0
     - 0
   * - Samples whose controller code differs from the search's
     - 0
     - 0
   * - Failed samples
     - 0
     - 0
   * - Codes reached (samples)
     - 0111 (1), 1000 (31), 1001 (92), 1010 (121), 1011 (48), 1100 (6),
       1101 (1)
     - 0001 (1), 0010 (35), 0011 (130), 0100 (106), 0101 (26), 0110 (2)

Run E is ``make trim300 TRIM_JOBS=6`` on 2026-12-24 on commit b8f5ece, the
first with every block drawn: ``lna_core``, ``bias_ptat`` and ``trim_dac``
extracted with capacitance only, the MOS fingers of the bias blocks joined by
``make merged`` (layout note, "Joined fingers"), the top level's route loads
from ``bench/routes.sp``, and the controller's RTL setting the code in every
sample. Against run D (the same core, the bias blocks as schematic with
estimated wire loads), the spread before trim is wider by about 0.3 points of
sigma at both corners, and its range by about 2 points at slow_cold. The
extraction orders its devices differently, so each seed draws another sample
than in run D, and the drawing splits the PTAT resistor into four segments,
each with its own draw (the split keeps the resistor's sigma). The trim still
takes every sample to within 2%, and no sample reaches 0000 or 1111.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run D, slow_cold
     - Run E, slow_cold
     - Run D, fast_cold
     - Run E, fast_cold
   * - IC1 before trim, least and greatest
     - -16.77% to -0.83%
     - -17.20% to +1.69%
     - +2.94% to +22.38%
     - +0.62% to +23.37%
   * - IC1 before trim, mean and sigma
     - -7.94%, 2.64%
     - -7.52%, 2.92%
     - +13.71%, 3.22%
     - +12.26%, 3.52%
   * - IC1 after trim, least and greatest
     - -1.19% to +1.93%
     - -1.54% to +1.92%
     - -1.95% to +1.93%
     - -1.98% to +1.94%
   * - Worst error after trim (sample)
     - +1.93% (145)
     - +1.92% (226)
     - -1.95% (53)
     - -1.98% (232)
   * - Samples beyond 2%, beyond 5%
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Samples at 0000 or 1111
     - 0
     - 0
     - 0
     - 0
   * - Samples whose controller code differs from the search's
     - 0
     - 0
     - 0
     - 0
   * - Codes reached (samples)
     - 0111 (1), 1000 (31), 1001 (92), 1010 (121), 1011 (48), 1100 (6),
       1101 (1)
     - 0111 (6), 1000 (37), 1001 (109), 1010 (98), 1011 (41), 1100 (8),
       1101 (1)
     - 0001 (1), 0010 (35), 0011 (130), 0100 (106), 0101 (26), 0110 (2)
     - 0001 (3), 0010 (20), 0011 (84), 0100 (134), 0101 (50), 0110 (8),
       0111 (1)

The widest code range of run E is 0111 to 1101 at slow_cold and 0001 to 0111
at fast_cold, so two codes remain at the top and one at the bottom. Run E
took about 6 minutes a corner on six cores; before the fingers were joined,
the same run ran about 3 samples a minute and was stopped (failure note
"Extracted trim DAC slowing every bench tenfold").

Run F is ``make trim300 TRIM_JOBS=7`` on 2026-12-25 on commit ce0dc2a, with
Q1 drawn as seven units, R_Er1 of 3.47 kohm and the top level's wiring on the
RF pins. Against run E the spread before trim is narrower by about 0.2 points
of sigma at both corners, and the codes reached move by at most one step at
either end. Two samples at fast_cold end 2.05% below nominal, past the
architecture's 2% target (listed in ``signoff/pending``) and within the
specification's 5%, and no sample reaches 0000 or 1111.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run F, slow_cold
     - Run F, fast_cold
   * - IC1 before trim, least and greatest
     - -16.42% to +0.33%
     - +1.69% to +21.86%
   * - IC1 before trim, mean and sigma
     - -8.14%, 2.74%
     - +11.67%, 3.30%
   * - IC1 after trim, least and greatest
     - -1.35% to +1.94%
     - -2.05% to +1.94%
   * - Worst error after trim (sample)
     - +1.94% (236)
     - -2.05% (281)
   * - Samples beyond 2%, beyond 5%
     - 0, 0
     - 2 (261, 281), 0
   * - Samples at 0000 or 1111
     - 0
     - 0
   * - Samples whose controller code differs from the search's
     - 0
     - 0
   * - Codes reached (samples)
     - 0111 (5), 1000 (23), 1001 (94), 1010 (127), 1011 (46), 1100 (4),
       1101 (1)
     - 0010 (12), 0011 (65), 0100 (142), 0101 (74), 0110 (6), 0111 (1)

Note that ``signoff sim --corner`` also judges the bench's power row at the
corner's own supply. The specification holds power at typical only, and in
run C it read 7.73 mW at fast_cold (1.32 V), so the make target takes its
status from the report rather than from ``signoff sim``.

CI runs
-------

The ``trim`` row runs 20 samples at tt, slow_cold and fast_cold. After the
drawn core was integrated (``lna_core`` extracted with capacitance only, the
bias blocks as schematic), ``signoff sim -j 2 signoff/etavolt.toml trim
--corner tt,slow_cold,fast_cold --samples 20`` gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - IC1 before trim
     - Codes
     - Worst error after trim
   * - tt
     - -4.09% to +6.13%
     - 0101 to 1000
     - 1.93%
   * - slow_cold
     - -13.53% to -4.26%
     - 1000 to 1100
     - 1.73%
   * - fast_cold
     - +6.91% to +18.20%
     - 0010 to 0101
     - 1.87%

The same run's nominal part at tt trimmed to code 0110 with IC1 at 513.5 uA
(-1.24%) and a power of 6.14 mW. With every block drawn and extracted, the
trim rows of CI are given in the README's results table and its run.
