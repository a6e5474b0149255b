Corner crossings
================

The locked corners move process, supply and temperature together. The
crossings below are combinations that the specification's ranges also allow
and that those corners do not hold: slow and cold at the high supply, fast and
hot at the low supply, and the HBT against rppd and MIM (slow HBT with fast
passives, and the reverse) at both ends of the temperature range. They are
defined in ``bench/crossings.toml``, which includes ``signoff/etavolt.toml``,
so every bench and row of the project runs at them unchanged.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process (MOS, HBT, rppd and MIM)
     - Supply (V)
     - Temperature (C)
   * - slow_cold_hv
     - ss, wcs, wcs
     - 1.32
     - -20
   * - fast_hot_lv
     - ff, bcs, bcs
     - 1.08
     - 85
   * - slowhbt_fastrc_cold
     - ss, wcs, bcs
     - 1.08
     - -20
   * - slowhbt_fastrc_hot
     - ss, wcs, bcs
     - 1.08
     - 85
   * - fasthbt_slowrc_cold
     - ff, bcs, wcs
     - 1.32
     - -20
   * - fasthbt_slowrc_hot
     - ff, bcs, wcs
     - 1.32
     - 85

You run them with ``make crossings``, which is kept out of CI. It runs the
short benches of every block once at each crossing (``sparam``, ``noise``,
``startup``, ``input_dc``, ``bias_chain``, ``bias_loop`` and
``supply_step``), each as ``signoff sim -j 1 --out
build/crossings/CROSSING.BENCH bench/crossings.toml BENCH --corner
CROSSING``, and keeps each log in ``build/crossings/``. The RF benches run
the production trim search at 27 C and 1.2 V first, as at the corners.

Results
-------

Every figure below comes from one run of ``make crossings`` on the design as
committed with this note: ``lna_core`` extracted from its drawing
(capacitance only), the bias blocks as schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - slow_cold_hv
     - fast_hot_lv
     - slowhbt_fastrc_cold
     - slowhbt_fastrc_hot
     - fasthbt_slowrc_cold
     - fasthbt_slowrc_hot
   * - S21, least from 26 to 30 GHz (dB)
     - ``sparam``
     - 11.54
     - 10.53
     - 10.87
     - 10.38
     - 10.62
     - 11.10
   * - S11, greatest from 26 to 30 GHz (dB)
     - ``sparam``
     - -13.02
     - -11.56
     - -12.44
     - -12.23
     - -12.60
     - -12.46
   * - S22, greatest from 26 to 30 GHz (dB)
     - ``sparam``
     - -6.02
     - -3.48
     - -6.90
     - -7.56
     - -3.19
     - -2.86
   * - Rollett K, least
     - ``sparam``
     - 3.95
     - 2.32
     - 4.22
     - 3.87
     - 2.59
     - 2.02
   * - abs(delta), greatest
     - ``sparam``
     - 0.817
     - 0.870
     - 0.850
     - 0.846
     - 0.844
     - 0.842
   * - NF at 28 GHz (dB)
     - ``noise``
     - 4.22
     - 4.75
     - 4.26
     - 5.30
     - 3.73
     - 4.75
   * - IC1 in the RF runs (uA)
     - ``sparam``
     - 453
     - 608
     - 420
     - 620
     - 444
     - 642
   * - IC2 in the RF runs (mA)
     - ``sparam``
     - 4.16
     - 4.80
     - 2.87
     - 3.13
     - 5.29
     - 6.49
   * - Code found
     - ``sparam``
     - 10
     - 3
     - 5
     - 5
     - 8
     - 8
   * - Start-up settling (us)
     - ``startup``
     - 0.057
     - 0.245
     - 0.469
     - 0.283
     - 0.079
     - 0.000
   * - IC1 after start-up (uA)
     - ``startup``
     - 424
     - 724
     - 464
     - 686
     - 444
     - 641
   * - IC1 change, input open or grounded (%)
     - ``input_dc``
     - 1.7e-07
     - 1.2e-06
     - 6.4e-07
     - 4.5e-07
     - 1.0e-06
     - 3.4e-07
   * - Core loop margin (dB)
     - ``bias_loop``
     - 9.75
     - 9.80
     - 9.72
     - 9.73
     - 9.80
     - 9.82
   * - Start-up loop margin (dB)
     - ``bias_loop``
     - 98.3
     - 97.2
     - 97.5
     - 97.3
     - 98.1
     - 97.7
   * - Supply step settling (ns)
     - ``supply_step``
     - 129
     - 93
     - 193
     - 112
     - 107
     - 97
   * - Supply step rebound (%)
     - ``supply_step``
     - 0.019
     - 0.011
     - 0.012
     - 0.012
     - 0.012
     - 0.009
   * - Start-up draw after start (uA)
     - ``bias_chain``
     - 0.73
     - 0.46
     - 0.48
     - 0.34
     - 0.96
     - 0.67
   * - iref_cb headroom at code 1111 (V)
     - ``bias_chain``
     - 0.314
     - 0.103
     - 0.075
     - 0.090
     - 0.320
     - 0.344

What misses
-----------

NF misses the specification's 5.0 dB at slowhbt_fastrc_hot (5.30 dB), as it
does at the slow_hot corner (5.33 dB). Both are hot with the slow HBT, and the
``nf`` row is on the pending list with the slow_hot figure.

The ``bias_chain`` bench first gave no result at slowhbt_fastrc_hot, because
its operating point did not converge there ("timestep too small"). The bench
now starts the operating point from the same nodesets as the RF benches, which
are released after the first iteration. Its figures at that crossing (0.34 uA
of start-up draw, 0.090 V of iref_cb headroom and 0.111 us of release) come
from ``signoff sim -j 1 bench/crossings.toml bias_chain --corner
slowhbt_fastrc_hot`` on 2026-12-24. The other five crossings and the four
sign-off corners gave the same figures as before the change.

S21 holds 10 dB at every crossing, at least 10.38 dB, with as little margin
as at the corners. S22 misses the stretch row's -8 dB everywhere, as at the
corners.

On the compact core
-------------------

The short benches were run again at the six crossings on commit c64a2a0 on
2026-12-24, each as ``signoff sim -j 1 --samples 0 --out DIR
bench/crossings.toml BENCH --corner CROSSING``, eight at a time. The RF rows
hold at every crossing: S21 from 26 to 30 GHz is 10.68 dB at least
(slowhbt_fastrc_hot), NF 4.76 dB at most (slowhbt_fastrc_hot), S11
-11.60 dB at most, K 2.72 at least and abs(delta) 0.868 at most. Start-up
settles within 0.44 us, the PTAT loop stays 9.7 dB below unity, and the
supply step settles within 189 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 least (dB)
     - NF (dB)
     - K least
     - IC2 (mA)
     - iref_ef margin, code 1000 (V)
   * - slow_cold_hv
     - 12.65
     - 3.71
     - 5.38
     - 2.99
     - met
   * - fast_hot_lv
     - 11.64
     - 4.18
     - 3.07
     - 4.08
     - -0.067
   * - slowhbt_fastrc_cold
     - 11.82
     - 3.76
     - 5.97
     - 2.40
     - -0.050
   * - slowhbt_fastrc_hot
     - 10.68
     - 4.76
     - 5.86
     - 2.73
     - no figure
   * - fasthbt_slowrc_cold
     - 11.80
     - 3.22
     - 3.04
     - 3.79
     - met
   * - fasthbt_slowrc_hot
     - 12.23
     - 4.16
     - 2.72
     - 4.72
     - met

The iref_ef cells leave saturation at the two 1.08 V crossings, as at the
1.08 V corners, where their row is printed only. The bias_chain bench does not
converge at slowhbt_fastrc_hot: its operating point stops on a NaN in the
HBTs' self-heating. That case is on the pending list. S21 misses the
architecture's 11 dB target at slowhbt_fastrc_hot (10.68 dB) as it does at
slow_hot.
