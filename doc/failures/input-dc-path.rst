IC1 set by the source's DC resistance
=====================================

With rfin DC-coupled to Q1's emitter, a 50 ohm source lies in parallel with
the emitter foot and the mirror's degeneration. An operating point at code
1000 with the input block shorted gave IC1 = 1.05 mA from a 50 ohm source
against 0.51 mA, and IC1 moved by 155% with the input open or grounded.

A 1 pF cap_cmim now sits between rfin and Q1's emitter pin ``emit1``, which
carries L_E1. The bench ``input_dc`` checks IC1 with the input terminated,
open and grounded at every corner against the project's own row
``ic1_source`` (at most 1%).
