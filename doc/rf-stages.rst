RF stages
=========

The LNA has two RF stages. The common-base stage (``cb_stage``) takes the
input at Q1's emitter and delivers its collector current into a tuned load, the
collector inductor L_C1 with the capacitance of the tank node. The emitter
follower (``ef_stage``) buffers the tank into the 50 ohm output. Both stages
are biased by degenerated npn mirrors from the trim DAC's two reference
currents, which are 104 uA (iref_cb) and 300 uA (iref_ef) at code 1000.

The sections up to Noise contributors describe the schematic design, and
their figures are from the schematic with its estimated wire loads and the
sizes of that design. The section Extracted core gives the values now in the
design files and the figures of the extracted core. The inductors are the
bench's ``ind_q10`` model (Q of 10 at 28 GHz) and their values are set in
``bench/dut.sp``.

How the stages work
-------------------

Q1 runs at 520 uA at 27 C, so its 1/gm of 50 ohm matches the source. IC1 is
PTAT, which holds gm and the match over temperature. The pad, C_DC and Q1's
emitter capacitance are tuned out by the shunt inductor L_E1, which also
returns Q1's DC current to the emitter foot R_E1. C_B1 holds Q1's base at AC
ground up to 60 GHz, because any impedance in a common-base stage's base shows
up as negative resistance at its emitter.

C_DC is small on purpose (0.3 pF). Together with L_E1 it moves the impedance
that Q1 sees towards its noise optimum, which lies above 50 ohm and is
inductive at 28 GHz. Against 1 pF with 0.85 nH it gains about 0.07 dB of NF
at slow_hot, and S11 stays below -16 dB. A smaller C_DC raises |S11| at 1 GHz
and with it |delta|.

The tank is L_C1 against Q1's collector capacitance, the follower's input and
the wire loads, about 56 fF in all. Most of its loss is L_C1's own series
resistance (975 ohm in parallel form at 28 GHz), because the follower loads it
lightly. The follower's input impedance is R_S plus rb plus (1 + beta(f))
times the emitter load. With an inductive emitter load (L_E2) the last term
has a positive real part, so R_S can be as small as 10 ohm while K stays
above 2.7 from 1 to 60 GHz.

The follower's output impedance contains the tank's impedance times jf/fT.
Below the tank's resonance this term has a negative real part, which R_O
(8.3 ohm) and the follower's own 1/gm and emitter resistance cancel, so |S22|
stays below 1 at every corner. C_OUT (2.45 pF) is sized for
1 GHz, where it keeps |S22| at 0.85 or less and so |delta| below 0.85.

The passband is centred at 28.75 GHz at tt. The process and temperature spread
moves it from 27.55 GHz (slow_hot) to 29.9 GHz (fast_cold), and the HBT corner
also moves the peak gain from 15.1 dB to 19.4 dB.

Bias mirrors
------------

Each mirror is sized with the degenerated mirror equation, in which the
inductor's series resistance is part of the output side's degeneration:

.. code-block:: text

   VBE(Q1) + IC1 (R_E1 + R_LE1) = VBE(Qr1) + I_unit R_Er1

Q1 runs eight units at 65 uA and Qr1 four units at 26 uA, so the VBE step is
VT ln(65/26), 24 mV. Q1's side drops 60 mV across R_E1 (106 ohm) and L_E1's
8.8 ohm, and each Qr1 unit has its own 3.33 kohm, so the two sides carry
alike degeneration. R_BR1 is five times R_B1, so both bases drop the same
voltage and the ratio does not depend on beta. The ratio was set for 520 uA at
104 uA of reference. The reference side drops 87 mV at 26 uA a unit, which
leaves the DAC's output PMOS about the headroom of the first cut's two units at
52 uA with 66 mV.

Q2 runs three units at about 1.35 mA each, against one Qr2 unit at 300 uA.
The DC path of Q2 holds R_O, L_E2's 20 ohm and R_E2 (5 ohm), so IC2 is set by
R_Er2 (874 ohm) and not by the area ratio. R_BR2 (137 kohm) is R_B2 times the
current ratio, so the base current drops match. The ``iref_ef`` node sits at
VBE(Q2) plus the DC drop under Q2 plus R_B2's base current drop. A copy of
the sparam bench's deck that prints the node gives 1.10 V at tt, and 1.04 V at
slow_hot, where the supply is 1.08 V. The DAC's output PMOS then has little
headroom and IC2 falls to 2.4 to 2.8 mA at the slow corners, against 4.1 mA at
tt.

Sizes
-----

The table gives the schematic design's values. Six of them changed for the
extracted core (see Extracted core).

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Device
     - Value
     - Reason
   * - C_DC
     - 0.3 pF
     - Noise match with L_E1, |delta| at 1 GHz below 0.85
   * - Q1
     - 8 units, Nx = 1
     - Six units cost 0.3 dB of NF at slow_hot through rb, ten save 0.06 dB
       but pull the tank down and cost S21 at the upper band edge
   * - R_E1, C_F1
     - 106 ohm, 1 pF
     - 60 mV of degeneration with L_E1's resistance
   * - R_B1, C_B1
     - 2 kohm, 1.6 pF
     - Base feed and AC ground up to 60 GHz
   * - Qr1, R_Er1
     - 4 units, 3.33 kohm each
     - Mirror ratio 5 with alike degeneration, four instances for matching
   * - R_BR1
     - 10 kohm
     - Base current drop equal to R_B1's
   * - C_IN
     - 0.69 pF
     - Large against the follower's input, so the MIM spread does not detune
       the tank
   * - R_S
     - 10 ohm
     - Keeps the follower's input positive while loading the tank least
   * - Q2
     - 3 units, Nx = 1
     - Higher fT and less tank capacitance than four units. Two units lowered
       S21 by 0.4 to 0.6 dB at tt and fast_cold
   * - R_O
     - 8.3 ohm
     - Positive output resistance against the tank's inductive source
   * - R_E2, C_F2
     - 5 ohm, 1 pF
     - Emitter foot and bypass
   * - C_OUT
     - 2.45 pF
     - |S22| and |delta| at 1 GHz
   * - R_B2
     - 10 kohm
     - Keeps the bias feed off the tank
   * - Qr2, R_Er2, R_BR2
     - 1 unit, 874 ohm, 137 kohm
     - IC2 of 4.1 mA at tt, which buys S21 at the band edges
   * - L_E1
     - 0.5 nH
     - Tunes the pad and emitter capacitance, noise match with C_DC
   * - L_C1
     - 0.548 nH
     - Centres the tank at 28.75 GHz at tt
   * - L_E2
     - 1.136 nH
     - Inductive emitter load for the follower's input resistance

Results
-------

Each figure below comes from ``signoff sim signoff/etavolt.toml sparam --corner
CORNER`` and ``signoff sim signoff/etavolt.toml noise --corner CORNER`` for the
four sign-off corners, and from the same commands on ``bench/crossings.toml``
for the crossings. IC1, IC2 and the code are printed by the same runs after the
trim search. Power comes from ``signoff sim signoff/etavolt.toml trim --corner
CORNER --samples 0`` (``bench/crossings.toml`` for the crossings). S21 is the
least value from 26 to 30 GHz, S11 and S22 the largest in that band, and K and
|delta| the worst from 1 to 60 GHz. |S22| stays at 0.85 or less from 1 to
60 GHz at every corner and crossing. The trim codes follow the DAC's base current, and
NF at 85 C follows where the trim lands: an earlier run of the third attempt's
RF sizes, made while the DAC's base current was set differently, ended two codes lower
at slow_hot with IC1 at 603 uA, and gave 5.02 dB.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 8 8 8 8 8 11

   * - Corner
     - S21 (dB)
     - S11 (dB)
     - S22 (dB)
     - K
     - |delta|
     - NF (dB)
     - IC1 (uA)
     - IC2 (mA)
     - Power (mW)
   * - tt
     - 12.76
     - -18.4
     - -2.55
     - 4.43
     - 0.806
     - 4.13
     - 513
     - 4.06
     - 6.11
   * - slow_hot
     - 11.80
     - -19.3
     - -3.70
     - 5.50
     - 0.759
     - 4.96
     - 621
     - 2.64
     - 4.03
   * - slow_cold
     - 13.02
     - -19.4
     - -4.06
     - 6.74
     - 0.764
     - 3.96
     - 422
     - 2.41
     - 3.44
   * - fast_cold
     - 11.69
     - -16.3
     - -2.10
     - 4.06
     - 0.842
     - 3.37
     - 437
     - 4.03
     - 6.53
   * - slow_cold_hv
     - 13.33
     - -18.7
     - -3.57
     - 5.88
     - 0.774
     - 3.90
     - 452
     - 3.64
     - 5.98
   * - fast_hot_lv
     - 12.09
     - -17.2
     - -1.83
     - 3.22
     - 0.836
     - 4.37
     - 607
     - 4.07
     - 5.70
   * - slowhbt_fastrc_cold
     - 12.87
     - -17.5
     - -3.95
     - 6.28
     - 0.817
     - 3.95
     - 420
     - 2.48
     - 3.57
   * - slowhbt_fastrc_hot
     - 11.97
     - -17.3
     - -3.57
     - 5.13
     - 0.814
     - 4.96
     - 620
     - 2.81
     - 4.30
   * - fasthbt_slowrc_cold
     - 11.91
     - -17.9
     - -2.18
     - 4.47
     - 0.796
     - 3.37
     - 444
     - 4.32
     - 6.86
   * - fasthbt_slowrc_hot
     - 12.39
     - -17.7
     - -1.46
     - 2.73
     - 0.795
     - 4.34
     - 641
     - 5.57
     - 9.02

The whole circuit at tt gives 17.1 dB of transient gain at 28 GHz (``signoff
sim signoff/etavolt.toml function --corner tt``) and an input 1 dB compression
point of -18.7 dBm (``signoff sim signoff/etavolt.toml p1db --corner tt``),
which meets the stretch row's -20 dBm by 1.3 dB.
The 20 mismatch samples of the trim row at tt (``signoff sim
signoff/etavolt.toml trim --corner tt``) spread IC1 from -4.4% to +8.0% before
trim, with a sigma of 3.2%, and draw 5.87 to 6.37 mW after trim.

Against the schematic targets of the Etavolt architecture (Budgets), S11, K,
|delta| and |S22| hold at every corner and crossing, and power at tt is
6.11 mW against 6.5 mW. Power is bounded at typical only. IC2 follows the
rppd corner and the DAC's headroom, so it spans 2.4 to 5.6 mA, and the
fasthbt_slowrc_hot crossing draws 9.02 mW. These rows still miss:

* S21 of at least 12 dB at both band edges misses at fast_cold (11.69 dB at
  26 GHz), slow_hot (11.81 dB at 30 GHz), fasthbt_slowrc_cold (11.91 dB at
  26 GHz) and slowhbt_fastrc_hot (11.97 dB at 30 GHz). The specification's
  10 dB holds everywhere. See the failure note "S21 at the band edges across
  corners".
* NF of at most 4.6 dB misses at slow_hot (4.97 dB) and slowhbt_fastrc_hot
  (4.96 dB), which are within the specification's 5.0 dB by only 0.03 dB on
  the schematic. See the failure note "Noise figure at 85 C".
* The S22 stretch row (-8 dB) misses everywhere, from -1.5 to -4.1 dB. See the
  failure note "Output match".

Noise contributors
------------------

The table gives each instance's share of the output noise power at 28 GHz and
its part of F - 1 (the source's part is 1), for the core as committed (seven
Q1 units, L_C1 of 0.665 nH, the macro's wiring on the RF pins). It was printed
by the noise bench and ``python -m etavolt.noise_table``, the two steps of
``make noise-table``, at tt and slow_hot on 2026-12-25 on commit 869a3c8.
``python -m etavolt.noise_table`` reruns the noise bench's own deck with every
device's contribution printed, sums the squares by instance, names the
extracted core's devices by the nets that they share with the schematic, and
adds the arrays (xq1_1 to xq1_7) together. The sums give the bench's NF
(3.98 dB and 4.92 dB).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Instance
     - tt, share
     - tt, F - 1
     - slow_hot, share
     - slow_hot, F - 1
   * - Q1 (7 units)
     - 37.3%
     - 0.93
     - 44.1%
     - 1.37
   * - source (rsrc, 290 K)
     - 40.0%
     - 1.00
     - 32.2%
     - 1.00
   * - L_C1 loss
     - 9.2%
     - 0.23
     - 9.4%
     - 0.29
   * - Q2 (2 units)
     - 5.2%
     - 0.13
     - 6.6%
     - 0.20
   * - L_E1 loss
     - 4.1%
     - 0.10
     - 3.8%
     - 0.12
   * - R_S
     - 2.5%
     - 0.06
     - 1.9%
     - 0.06
   * - R_B2
     - 1.0%
     - 0.02
     - 1.0%
     - 0.03

On the drawn core of commit 3a02632 the same run gave 4.49 dB at tt and
5.33 dB at slow_hot, with L_C1's loss at 0.37 and 0.46 of F - 1 and R_S at
0.15 and 0.16. The compact drawing took 14 fF off the tank, so L_C1 grew from
0.4145 nH to 0.665 nH (with the macro's wiring on the tank and seven Q1 units)
and its loss fell, and everything after the tank weighs less against the
tank's larger resistance.

Operating point in the benches
------------------------------

The sparam, noise, function, p1db and noise_sweep benches and the model's
whole-LNA deck include ``bench/start_supplies.sp``, which makes every
operating point a 60 us transient start of the supplies with gear integration
and a reltol of 1e-4. A plain operating point could settle with the PTAT core
in its zero state on a mismatch sample. See the failure note "Operating point
lost on a mismatch sample".

Extracted core
--------------

Every bench on ``signoff/etavolt.toml`` simulates ``lna_core`` from its layout
with extracted capacitance, so you must run ``make layout`` first. The
extraction adds about 35 fF on the tank side: 25 fF on the tank (8 fF
estimated), 15.5 fF on b2_in (6 fF estimated, mostly C_IN's Metal5 bottom
plate and R_S's riser) and 16 fF on b2 (5 fF estimated, the long Metal2 base
bus). With the schematic's inductors the passband peaked at 23.6 GHz at tt.

The stages were re-centred with the values below. R_S is the main change. At
26 ohm it hides part of the base bus and the follower's input capacitance
from the tank, so L_C1 can be larger, and its loss widens the passband. R_O
can then fall to 2.5 ohm, which gives the follower about 1 dB more gain while K
stays above 2 at every corner and crossing. C_IN is the smallest that the
layout's R_S riser still lands on, because its bottom plate loads the tank.
C_DC moves the input towards Q1's noise optimum for about 3 dB of S11. The
smaller L_E2 and R_O drop less DC voltage under Q2, so IC2 reaches 2.8 to 2.9 mA at
the slow corners (2.4 to 2.7 mA before), and it is 4.7 mA at tt.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Device
     - Schematic design
     - Extracted core
   * - C_DC
     - 0.3 pF
     - 0.22 pF (12 um)
   * - C_IN
     - 0.69 pF
     - 0.49 pF (18 um)
   * - R_S
     - 10 ohm
     - 26 ohm (7.6 by 0.5 um)
   * - R_O
     - 8.3 ohm
     - 2.5 ohm (80 by 0.5 um)
   * - L_C1
     - 0.548 nH
     - 0.4145 nH
   * - L_E2
     - 1.136 nH
     - 0.9 nH

L_E1 (0.5 nH), C_OUT, R_Er2 and the unit counts are unchanged, and
``layout/lna_core.py`` reads the same values from the stage schematics.

Every figure in the table below is from the extracted core. S21 and the other
S-parameter figures come from ``signoff sim -j 1 --out DIR
signoff/etavolt.toml sparam --corner CORNER``, NF from the same command with
the ``noise`` bench, and power from ``signoff sim -j 1 --out DIR
signoff/etavolt.toml trim --corner CORNER --samples 0``. For the crossings
the configuration is ``bench/crossings.toml``. The columns are defined as in
Results, and the peak is the largest S21 from 1 to 60 GHz. IC1, IC2 and the
code come from the same runs. |S22| stays at 0.89 or less from 1 to 60 GHz at
every corner and crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 8 13 8 8 7 8 7 7 7 8

   * - Corner
     - S21 (dB)
     - Peak (dB at GHz)
     - S11 (dB)
     - S22 (dB)
     - K
     - |delta|
     - NF (dB)
     - IC1 (uA)
     - IC2 (mA)
     - Power (mW)
   * - tt
     - 11.11
     - 16.8 at 28.65
     - -12.5
     - -4.51
     - 3.02
     - 0.846
     - 4.49
     - 514
     - 4.70
     - 6.88
   * - slow_hot
     - 10.13
     - 14.0 at 27.65
     - -14.0
     - -8.14
     - 4.09
     - 0.801
     - 5.33
     - 621
     - 2.92
     - none
   * - slow_cold
     - 11.17
     - 14.9 at 28.05
     - -14.2
     - -7.25
     - 4.41
     - 0.808
     - 4.28
     - 422
     - 2.78
     - 3.84
   * - fast_cold
     - 10.18
     - 18.6 at 29.60
     - -11.2
     - -3.14
     - 2.51
     - 0.878
     - 3.71
     - 438
     - 4.94
     - 7.73
   * - slow_cold_hv
     - 11.54
     - 15.7 at 28.20
     - -13.0
     - -6.02
     - 3.95
     - 0.817
     - 4.22
     - 453
     - 4.16
     - 6.66
   * - fast_hot_lv
     - 10.53
     - 17.8 at 29.10
     - -11.6
     - -3.48
     - 2.32
     - 0.870
     - 4.75
     - 608
     - 4.80
     - 6.49
   * - slowhbt_fastrc_cold
     - 10.87
     - 15.0 at 28.15
     - -12.4
     - -6.90
     - 4.22
     - 0.850
     - 4.26
     - 420
     - 2.87
     - 3.99
   * - slowhbt_fastrc_hot
     - 10.38
     - 14.2 at 27.75
     - -12.2
     - -7.56
     - 3.87
     - 0.846
     - 5.30
     - 620
     - 3.13
     - 4.64
   * - fasthbt_slowrc_cold
     - 10.62
     - 18.7 at 29.50
     - -12.6
     - -3.19
     - 2.59
     - 0.844
     - 3.73
     - 444
     - 5.29
     - 8.15
   * - fasthbt_slowrc_hot
     - 11.10
     - 18.4 at 29.15
     - -12.5
     - -2.86
     - 2.02
     - 0.842
     - 4.75
     - 642
     - 6.49
     - 10.22

S21 is 11.11, 16.19 and 14.67 dB at 26, 28 and 30 GHz at tt. The least value
is at 30 GHz at the slow corners and at 26 GHz at the fast ones, so both ends
have about the same margin. The trim bench at slow_hot stops on a failed
operating point (``timestep too small``) in its search, so it gives no power
there. Power is bounded at tt only, where it is 6.88 mW. The sparam and noise
benches at slow_hot trim to code 1010 and run normally.

The trim row's 20 mismatch samples at tt, slow_cold and fast_cold (27 C,
1.2 V, ``signoff sim -j 3 --out DIR signoff/etavolt.toml trim``) end within
1.93% of nominal IC1. The tt samples draw 6.73 to 7.14 mW after trim, so the
specification's 7.2 mW holds there with little margin, and more IC2 is not
available.

Against the specification on the extracted core, S21, S11, K, |delta| and
power at tt hold at the four sign-off corners and the six crossings. These
still miss:

* NF misses the specification's 5.0 dB at slow_hot (5.33 dB) and at the
  slowhbt_fastrc_hot crossing (5.30 dB). See the failure note "Noise figure
  at 85 C", which records the attempts on the extracted core.
* S21 holds with 0.13 dB of margin at slow_hot. See the failure note "S21 at
  the band edges across corners" for the attempts that missed.
* Of the architecture's margins, S11 holds -12 dB everywhere except at
  fast_cold (-11.2 dB) and fast_hot_lv (-11.6 dB). K holds 1.3
  everywhere. |delta| holds 0.9 everywhere.
* The S22 stretch row (-8 dB) misses everywhere except slow_hot.

The follower's sizes and the figures in this section predate the change of
its bias and output network, which the next section describes.

Follower bias
-------------

The follower's current (IC2) is set by a degenerated mirror from the trim
DAC's iref_ef output. With the cells in saturation, the mirror gives

.. code-block:: text

   V(iref_ef) = VBE(Qr2) + Iref R_Er2 + IB(Qr2) R_BR2
              = VBE(Q2) + IE2 (R_O + R_LE2 + R_E2) + IB(Q2) R_B2

where R_LE2 is the DC resistance of L_E2. The second line fixes the cells'
drain for a given IC2, so the iref_ef cells stay saturated only while Q2's VBE
and the drops under and beside it fit below VDD less the cells' saturation
voltage (about 0.12 V at tt). Two rules follow. IC2 must not rest on the bench
inductor, whose ``ind_q10`` model carries its 28 GHz loss at DC, and more
drop on chip only raises the cells' drain.

The follower therefore uses a small L_E2 and a moderate IC2:

.. list-table::
   :header-rows: 1

   * - Device
     - Value
     - Reason
   * - L_E2
     - 0.2 nH (3.5 ohm at DC in ``ind_q10``)
     - its DC share stays small beside about 40 ohm of other degeneration (R_O, R_E2, R_B2 over beta, VT/IC2)
   * - Q2
     - two units at about 1.6 mA
     - less capacitance on the tank and a higher fT than three units
   * - R_Er2
     - 526 ohm (2 by 3.8 um)
     - sets IC2 near 3.1 mA at tt
   * - R_O
     - 11 ohm (18 by 0.5 um)
     - holds K with little wiring on the follower's base
   * - C_E2
     - 0.12 pF (9 um), emit to vss
     - resonates L_E2 with the emit node's wiring near the band
   * - C_OUT
     - 3.46 pF (48 um)
     - L_E2 all but shorts the emitter at 1 GHz, so C_OUT sets \|S22\| and \|delta\| there

R_S, R_B2, R_BR2, R_E2, C_IN and the trim DAC are unchanged. C_E2 is a new
device in ``ef_stage`` and is drawn under C_OUT, its top plate on the emit
strap and its bottom plate tied to the ground ring.

A 0.2 nH inductor shunts the emitter with 35 ohm at 28 GHz, where the
follower's output impedance is inductive (the tank's impedance times jf/fT).
Without C_E2 the pair cost about 3.6 dB of peak S21 on the earlier sizes. With the tank's
inductive side driving the emitter's output resistance negative above the
band, the core with no wiring on the follower's base also needs R_O of about
11 ohm, and the second and third Q2 units were dropped for the same reason
(see the failure notes "Output gain with a 0.2 nH L_E2" and "Stability with
no wiring on the follower's base").

Headroom of the iref_ef cells
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The bias_chain bench loads both DAC outputs with ``lna_core`` and the three
bench inductors (``ind_q10``), so the cells' drain sits where the RF benches
put it. The margin is the base cell's drain-source voltage above its
saturation voltage. Every figure below is from ``signoff sim -j 1 --out DIR
signoff/etavolt.toml bias_chain --corner CORNER`` on the extracted core,
run on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - margin_ef_mid, code 1000 (V)
     - 0.041
     - -0.040
     - -0.087
     - 0.198
   * - margin_ef_hi, code 1111 (V)
     - 0.001
     - -0.054
     - -0.098
     - 0.165
   * - iref_ef at code 1000 (uA)
     - 304.0
     - 199.5
     - 243.5
     - 295.6
   * - IC2 at code 1000 (mA)
     - 3.30
     - 2.09
     - 2.40
     - 3.55
   * - margin_cb_hi, code 1111 (V)
     - 0.209
     - 0.084
     - 0.102
     - 0.318

The row ``bias_dac_headroom_ef`` holds margin_ef_mid at or above 0 V at tt and
fast_cold. At 1.08 V and -20 C with slow HBTs, VBE(Q2) alone leaves the cells
too little, whatever their size, so the slow corners and code 1111 are printed
by stretch rows. There the cells sag until the reference fits under them, and
IC2 droops by a bounded amount: the trimmed IC2 in the sparam bench is 2.17 mA
at slow_cold and 2.46 mA at slow_hot, against 3.13 mA at tt.

Inductors with little DC resistance
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``bench/models/ind_lowdc.sp`` has ``ind_q10``'s impedance at 28 GHz and a
tenth of its DC resistance. A DC resistor of 0.01 of 2 pi 28 GHz L sits in
series with 0.91 L and a loss branch (0.18 of 2 pi 28 GHz L in parallel with
0.18 L) whose corner is at 28 GHz. The ``inductor_dc`` bench checks the model
against ``ind_q10`` and then runs the production trim search at 27 C and
1.2 V twice on the same sample: first with ``ind_lowdc`` in place of all
three inductors, then with the DC resistors raised to ``ind_q10``'s, which at
DC is ``ind_q10`` itself. From ``signoff sim -j 1 --out DIR
signoff/etavolt.toml inductor_dc --corner tt``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - Real and imaginary error at 28 GHz (%)
     - 1e-7 and -1e-8
     - ind_lowdc_real, ind_lowdc_imag (within 1%)
   * - DC resistance against ind_q10's
     - 0.100
     - ind_lowdc_dc
   * - Code found, ind_lowdc and ind_q10
     - 0101 and 0110
     -
   * - IC2, ind_lowdc and ind_q10 (mA)
     - 3.18 and 3.13
     -
   * - ic2_lowdc_shift_pct (%)
     - 1.74
     - ic2_inductor_dc (within 10%)
   * - power_lowdc_mw (mW)
     - 5.07
     - power_inductor_dc (at most 7.2)

The search stops one code lower with ``ind_lowdc``, because L_E1's smaller
drop raises IC1. That step takes about 2.7% off IC2 and hides part of the
inductor's own effect, so the row is judged on the code that each set of
inductors trims to, as a part on the tester would be. Over five mismatch
samples (``--samples 5``) the shift runs from -1.09% to 2.14% and the power
from 5.04 to 5.55 mW. The trim bench gives 5.01 mW at tt with
``ind_q10`` (``signoff sim -j 1 --samples 0 --out DIR signoff/etavolt.toml
trim --corner tt``).

RF figures with this bias
^^^^^^^^^^^^^^^^^^^^^^^^^

L_C1 and the input stage were left as centred on the drawn core of the
earlier sizes, so on today's extraction the passband peaks at 29.6 GHz at tt
and S21 at the band edges misses the specification everywhere. The figures
are from ``signoff sim -j 1 --out DIR signoff/etavolt.toml sparam --corner
CORNER`` (extracted) and the same with ``--schematic`` (no wiring), and NF
from the noise bench, all on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - S21, least from 26 to 30 GHz (dB)
     - 6.50
     - 6.43
     - 6.66
     - 6.09
   * - S11, greatest (dB)
     - -12.70
     - -14.22
     - -13.84
     - -11.34
   * - S22, greatest (dB)
     - -8.28
     - -10.51
     - -10.48
     - -7.05
   * - K, least from 1 to 60 GHz
     - 6.83
     - 8.82
     - 8.28
     - 6.12
   * - \|delta\|, greatest
     - 0.853
     - 0.831
     - 0.832
     - 0.873
   * - NF at 28 GHz (dB)
     - 4.58
     - 4.39
     - 5.43
     - 3.83
   * - K with no wiring (``--schematic``)
     - 2.08
     - 4.28
     - 3.95
     - 0.77
   * - IC2 after trim (mA)
     - 3.13
     - 2.17
     - 2.46
     - 3.02

With no wiring and today's L_C1, the tank resonates near 45 GHz at fast_cold,
where K falls to 0.77 at 45 GHz. The failure note "S21 on the drawn core with
the new follower bias" records the attempts and the figures with L_C1
re-centred.

Compact core
------------

The core was redrawn compactly (see the layout note), which cut the wiring on
the tank from 24 fF to 8.85 fF, behind C_IN from 21 fF to 7.5 fF and on the
follower's output node from 96 fF to 24.7 fF. The stages were then re-centred
on that extraction, with the follower bias above and the wiring that the
macro adds on the RF pins (3.8 fF on the tank among them):

.. list-table::
   :header-rows: 1

   * - Device
     - Value
     - Reason
   * - Q1
     - 7 units, Nx = 1 (was 8)
     - takes about 2 fF of collector and 1 fF of strap off the tank, which gains about 0.45 dB at both band edges with the macro's wiring; NF at slow_hot is no worse once L_C1 is re-centred
   * - R_Er1
     - 3.47 kohm, 1 by 13.13 um (was 3.33 kohm)
     - VT ln(74/26) for Q1's denser units, so that code 0111 stays nominal
   * - L_C1
     - 0.665 nH (was 0.4145 nH)
     - centres the band between the 30 GHz edge at slow_hot and the 26 GHz edge at fast_cold over the mismatch samples
   * - C_IN
     - 0.15 pF, 10 um (was 0.49 pF)
     - its Metal5 bottom plate is most of the wiring behind C_IN, and 0.15 pF is still four times the follower's input
   * - R_S
     - 35 ohm, 5.6 um (was 26 ohm)
     - hides more of the follower's input from the tank, lifts the band and gains about 0.4 dB at the band edges
   * - R_O
     - 7.3 ohm, 27 um (was 11 ohm)
     - gains about 0.8 dB at the band edges and keeps K at 1.7 at fast_cold with no wiring; wider adds too much to the output node
   * - R_Er2
     - 593 ohm, 2 by 4.3 um (was 526 ohm)
     - IC2 of 3.5 mA at tt, with 25 mV of iref_ef cell margin at code 1000

The variants tried on the way (C_IN of 18, 14, 12 and 10 um, R_S of 16, 26
and 35 ohm, R_O of 11 and 7 ohm, IC2 of 3.0 to 3.5 mA, C_E2 of 8 and 9 um and
L_C1 from 0.61 to 0.71 nH) are in the failure note "S21 target on the compact
core", and those for the macro's wiring in the failure note "S21 with the
macro's wiring on the RF pins". The figures of the committed design over the sign-off corners are in
the README, and over the 27-point PVT grid in the grid note.
