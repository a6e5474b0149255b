Output match
============

Failure
-------

The S22 stretch row asks for at most -8 dB from 26 to 30 GHz. On the final
schematic S22 is -2.55 dB at tt and between -1.46 dB (fasthbt_slowrc_hot) and
-4.06 dB (slow_cold) at the other corners and crossings (``signoff sim
signoff/etavolt.toml sparam --corner CORNER``, ``bench/crossings.toml`` for the
crossings). The first cut gave -4.80 dB at tt. |S22| stays at 0.85 or less
from 1 to 60 GHz everywhere, so K and |delta| hold.

Cause
-----

The follower's output impedance is 1/gm plus its emitter and base terms plus
the tank's impedance times jf/fT. Across the band the tank's impedance turns
from inductive to capacitive, so the real part of that term swings from about
-20 ohm at 26 GHz to +30 ohm at 30 GHz, and the output impedance at the emitter
node moves from about 14 + j21 ohm to 51 + j41 ohm (de-embedded from S22 at tt
of a set of sizes between the first and second RF attempts). No fixed series capacitor and shunt inductor can
match an impedance that moves like that, and the lighter the tank is loaded,
the larger the swing.

Attempt 1
---------

The output was tuned as a series resonance, with C_OUT of 0.12 to 0.3 pF
against L_E2 of 1.2 to 2 nH, to cancel the inductive part at 28 GHz (scratch
copies of the sparam bench at tt, on the same intermediate sizes). S22 in the
band moved from -4.47 dB to between -3.07 and -4.59 dB, and |S22| reached
0.995 to 0.999 at 1 GHz. C_OUT went back to a large value.

Attempt 2
---------

The final sizes lowered R_O from 12 to 8.3 ohm, load the tank less and run
Q2 at 4.1 mA, all for gain, and S22 at tt rose from -4.80 to -2.55 dB against
the first cut. A
larger R_O would raise the output resistance towards 50 ohm at the cost of
S21, which already misses its schematic target at four corners, so it was not
tried.
