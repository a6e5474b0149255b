Bias chain operating point at the slow-HBT, fast-passive, hot crossing
======================================================================

Failure
-------

The ``bias_chain`` bench gave no figures at the crossing slowhbt_fastrc_hot
(slow HBT, best-case rppd and MIM, 1.08 V, 85 C). Its operating point failed
with "timestep too small" on a core transistor, after gmin and source stepping,
so the start-up draw, release and DAC headroom were missing there. The
startup, bias_loop and supply_step benches ran at the same crossing and held
IC1 at 686 uA, so the circuit itself starts.

Cause
-----

The bench solved the operating point from ngspice's all-zero guess. At that
crossing the HBT's self-heating, which stalls at zero current, kept the
solver from reaching the running state before its steps ran out.

Fix
---

The bench starts the operating point from the nodesets that the RF benches
already use (pbias 0.39 V below VDD, the core's base at 0.7 V, iref_cb at
0.84 V, iref_ef 0.13 V below VDD). ngspice releases them after the first
iteration, so they do not move the result: the four sign-off corners and the
other five crossings gave the same figures to the printed digits, and the
crossing now gives 0.34 uA, 0.111 us and 0.090 V.
