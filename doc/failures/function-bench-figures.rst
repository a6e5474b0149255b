Function bench figures that could not fail
==========================================

Failure
-------

The function bench printed two weak figures. ``bias_drift_pct`` compared IC1
over 9 to 10 ns with IC1 over 19 to 20 ns of a transient that had no stimulus
before 20 ns, so it printed 0 at every corner. ``gain_db`` was taken over the
last 20 of the tone's 28 cycles, and the load's envelope still rises through
the first of them: at slow_hot the bench printed 13.80 dB where each cycle
from the fourteenth on reads 13.82 dB (``signoff sim --out
build/runs/function_sh_before signoff/etavolt.toml function --corner
slow_hot`` on commit 3a02632, cycles read from its ``tone.txt``).

Fix
---

The tone is now a burst of 56 cycles from 20 ns, ended by a second source in
antiphase, and the transient runs to 25 ns. ``bias_drift_pct`` compares IC1
over 19 to 20 ns, before the tone, with IC1 over 24 to 25 ns, 3 ns after it
has ended. ``etavolt.tone`` takes the gain over the settled part of the tone
only: blocks of four cycles counted back from the end of the run, those at
the source's full level, from the first block whose gain lies within 0.2% of
the tone's last. It fails a run whose settled tone holds fewer cycles than
``--cycles`` (20 for the function bench).

The first version judged single cycles. It failed the tone and compression
tests, because a single cycle of 56 GHz holds half a period of a 28 GHz
component, and it failed the p1db bench at tt: near compression the gain keeps
falling through the whole tone (11.28 to 11.08 dB over 30 cycles at -10 dBm)
as the bias shifts, so no window settles. The compression sweep keeps its last
ten cycles, as before.

At fast_cold the envelope overshoots instead: the eighth cycle reads 16.12 dB
and the tone settles at 15.65 dB, so the old window read 15.71 dB, high.

With the fix (``signoff sim --out build/runs/NAME signoff/etavolt.toml
function --corner CORNER``, 2026-12-24, into function_tt, function_sc,
function_sh and function_fc) the figures are as below. The figures before are
this bench's on commit 3a02632, as the README gives them.

=========== ============ ============ =============== ==================
Corner      Gain dB      Before dB    Settled cycles  bias_drift_pct
=========== ============ ============ =============== ==================
tt          16.31        16.28        44              0.024
slow_cold   14.86        14.81        40              0.021
slow_hot    13.82        13.80        44              0.025
fast_cold   15.65        15.71        40              0.013
=========== ============ ============ =============== ==================

The p1db bench at tt gives -18.86 dBm, as before.
