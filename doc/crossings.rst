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

Every figure below comes from one run of ``make crossings`` on 2026-12-25 on
commit 10e9970: ``lna_core`` extracted from its drawing, ``bias_ptat`` and
``trim_dac`` extracted with their MOS fingers joined, and the top level's
wiring from the route fixture. ``bias_loop`` at slow_cold_hv fell back to a
transient op in that run, and its figures come from ``signoff sim -j 6
bench/crossings.toml bias_loop`` at the four corners and six crossings with
the solver options of commit 5e24b77 (failure note "Operating point of the
opened core"). Later commits changed no circuit but turned off the
self-heating of the bias core's shorted dummy units and started two benches'
operating points from nodesets.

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
     - 11.88
     - 11.26
     - 11.10
     - 11.28
     - 11.35
     - 11.80
   * - S11, greatest from 26 to 30 GHz (dB)
     - ``sparam``
     - -13.27
     - -10.97
     - -12.67
     - -12.39
     - -12.21
     - -11.97
   * - S22, greatest from 26 to 30 GHz (dB)
     - ``sparam``
     - -7.33
     - -4.16
     - -6.72
     - -6.49
     - -5.08
     - -4.62
   * - Rollett K, least
     - ``sparam``
     - 5.56
     - 3.16
     - 6.13
     - 5.91
     - 3.26
     - 2.85
   * - abs(delta), greatest
     - ``sparam``
     - 0.834
     - 0.876
     - 0.868
     - 0.868
     - 0.844
     - 0.844
   * - NF at 28 GHz (dB)
     - ``noise``
     - 3.85
     - 4.22
     - 3.88
     - 4.87
     - 3.30
     - 4.23
   * - IC1 in the RF runs (uA)
     - ``sparam``
     - 439
     - 624
     - 409
     - 612
     - 445
     - 649
   * - IC2 in the RF runs (mA)
     - ``sparam``
     - 2.92
     - 4.15
     - 2.38
     - 2.72
     - 3.80
     - 4.77
   * - Code found
     - ``sparam``
     - 9
     - 4
     - 5
     - 5
     - 8
     - 8
   * - Start-up settling (us)
     - ``startup``
     - 0.12
     - 0.26
     - 0.46
     - 0.30
     - 0.12
     - 0.00
   * - IC1 after start-up (uA)
     - ``startup``
     - 424
     - 719
     - 454
     - 679
     - 444
     - 649
   * - IC1 change, input open or grounded (%)
     - ``input_dc``
     - 7.2e-07
     - 1.7e-06
     - 3.5e-08
     - 2.7e-07
     - 1.3e-06
     - 7.0e-07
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
     - 99.7
     - 98.4
     - 98.9
     - 98.5
     - 99.6
     - 98.9
   * - Supply step settling (ns)
     - ``supply_step``
     - 120
     - 91
     - 180
     - 118
     - 100
     - 88
   * - Supply step rebound (%)
     - ``supply_step``
     - 0.0055
     - 0.0031
     - 0.0045
     - 0.0035
     - 0.0042
     - 0.0049
   * - Start-up draw after start (uA)
     - ``bias_chain``
     - 0.74
     - 0.46
     - 0.48
     - 0.34
     - 0.96
     - 0.66
   * - iref_cb headroom at code 1111 (V)
     - ``bias_chain``
     - 0.312
     - 0.101
     - 0.075
     - 0.087
     - 0.321
     - 0.341

The RF rows also ran their five mismatch samples at each crossing. The least
S21 over the samples is 10.41 dB (slowhbt_fastrc_hot) and the greatest NF
4.87 dB (slowhbt_fastrc_hot).

What misses
-----------

Every row of the specification holds at every crossing, and S21 holds the
architecture's 11 dB target at every crossing too (11.10 dB least). NF misses
its 4.8 dB target at slowhbt_fastrc_hot (4.87 dB), as it does at the slow_hot
corner. S22 misses the stretch row's -8 dB everywhere, as at the corners. The
project's rows on the iref_ef cells' headroom miss at fast_hot_lv and at both
slow-HBT crossings, which hold 1.08 V, as they do at the 1.08 V corners. IC2
there is 2.38 to 4.15 mA, and S21, NF and K hold.
