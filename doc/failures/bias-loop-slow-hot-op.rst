Operating point of the opened core
==================================

Failure
-------

Once the ``bias_loop`` bench loaded the DAC with both RF stages instead of
hand copies of their reference arrays, its run at slow_hot stopped with
``Transient op failed, timestep too small``. The first operating point at code
0000 converged. The operating point before the AC sweep, after the replica's
drain source was moved to the voltage just found, ended with every node of
the core at NaN. The other three corners ran.

Run: ``signoff sim -j 2 signoff/etavolt.toml bias_loop --corner
tt,slow_hot,slow_cold,fast_cold``.

With ``option reltol=1e-4`` all four corners ran. The same bench at the
crossings then failed at slowhbt_fastrc_hot (slow HBT, fast rppd, 1.08 V,
85 C), this time in the operating point at code 1111, even when that point
was solved from the start after a ``reset``. Gmin stepping and source stepping
both failed there.

Run: ``signoff sim -j 2 bench/crossings.toml bias_loop --corner
slow_cold_hv,fast_hot_lv,slowhbt_fastrc_cold,slowhbt_fastrc_hot,fasthbt_slowrc_cold,fasthbt_slowrc_hot``.

When ``cb_stage`` and ``ef_stage`` took their final RF sizes, the first
operating point of ``bias_loop`` at slow_hot failed as well, and so did the
operating points of ``bias_chain`` at slow_hot and fast_cold. The follower's
new reference (874 ohm of R_Er2 and a 137 kohm base resistor) leaves the
iref_ef cells in the linear region at slow corners (see Headroom of the
iref_ef output at slow corners), and the solver found no way into that state
from its initial guess.

Runs: ``signoff sim -j 2 signoff/etavolt.toml bias_loop bias_chain --corner
tt,slow_hot,slow_cold,fast_cold``.

Cause
-----

The Newton iteration diverged in the self-heating nodes of the npn13G2 at
85 C. The default reltol of 1e-3 accepted an intermediate point from which the
next step blew up, and at code 1111 no starting point converged without a
larger gmin.

Fix
---

The replica's drain now follows the opened device's drain through a
voltage-controlled source inside the opened copy, so no source is moved
between operating points. Each code starts from a ``reset``. The options that
worked changed as the circuit did, so each was tried at the failing
conditions before it was kept.

.. list-table::
   :header-rows: 1

   * - Options
     - Result
   * - ``reltol=1e-4``
     - slow_hot converged, slow HBT with fast rppd at 85 C failed at code 1111
   * - ``reltol=1e-4 gmin=1e-9``
     - failed at slow_hot with the final ``ef_stage``
   * - ``reltol=1e-4 rshunt=1e12``
     - fell back to a transient op at code 1111 with slow HBT and fast rppd
       at -20 C, which printed a core current of 188 uA and a gate 1.08 V away
       from its driver
   * - ``reltol=1e-4 rshunt=1e12 gmin=1e-10``
     - hung at slow HBT with fast rppd at 85 C on the integrated circuit
   * - ``reltol=1e-4 gmin=1e-10``
     - converged at all four corners and all six crossings, on the integrated
       circuit

The deck now sets ``.option reltol=1e-4 gmin=1e-10``. Because a transient op
leaves the 1 MH break unsettled, the command also fails a run whose log shows
a transient op, or whose opened gate sits more than 1 mV from its driver.
The loop gain at tt reads -9.7728 dB against -9.7734 dB with the default
gmin. ``bias_chain`` now sets ``.option reltol=1e-4 method=gear gmin=1e-9
rshunt=1e12`` on its netlist rather than in ``.control``, because ``reset``
drops options set there, and it fails a run whose core is in its zero state at
code 1000. On the last state of the RF stages, gmin of 1e-10 alone failed at
slow_cold, with the shunt added at fast_cold, and 1e-9 alone at slow_hot.
Both together converged at all four corners (``signoff sim -j 2
signoff/etavolt.toml bias_chain --corner tt,slow_hot,slow_cold,fast_cold``).

Run: ``signoff sim -j 2 bench/crossings.toml bias_loop --corner
tt,slow_hot,slow_cold,fast_cold,slow_cold_hv,fast_hot_lv,slowhbt_fastrc_cold,slowhbt_fastrc_hot,fasthbt_slowrc_cold,fasthbt_slowrc_hot``.

With Q1 at seven units the first operating point at slow_hot failed again,
with or without the bias core's dummy units in the netlist (``signoff sim -j 5
signoff/etavolt.toml bias_loop model`` on commit f6d0158, and the same deck
run by hand with the dummies taken out). The deck now also gives
``.nodeset`` values near the running state for pbias, the core's base and
both reference outputs, and all four corners converge to the loop gains that
the deck found before (-9.77 dB at tt, ``signoff sim -j 4
signoff/etavolt.toml bias_loop`` at the four corners).

The crossing slow_cold_hv then fell back to a transient op at code 1111 with
or without the nodesets (``signoff sim -j 1 bench/crossings.toml bias_loop
--corner slow_cold_hv``). On a copy of its deck, gmin of 1e-9, 1e-11,
``rshunt=1e12`` and reltol of 1e-5 each converged there, and reltol of 1e-5
with gmin of 1e-10 was kept, since it converged at all four corners and all
six crossings with the loop gains unchanged to 0.1 mdB (``signoff sim -j 6
bench/crossings.toml bias_loop`` at the ten points, 2026-12-25).
