Low gain of the first RF cut
============================

The first cut of ``lna_core`` gave 9.4 dB of S21 at 28 GHz at typical, with
ten Q2 units at 0.3 mA and L_C1 of 0.5 nH. An AC run with a test current into
the tank showed why. The tank's own loss is 880 ohm at Q = 10, and the
follower loads it with 1.3 kohm in parallel with 24 fF, because a follower's
input resistance falls with f/fT. The follower's gain was 0.58, since its
output resistance contains the tank's impedance divided by beta at 28 GHz.

Q2 was changed to four units at 0.6 mA, which raises fT from 190 to 260 GHz and
cuts the tank capacitance, so L_C1 could grow to 0.62 nH. Q1 went from ten to
eight units for the same reason. L_E1, L_E2, C_IN, C_OUT and R_S were then
swept together in scratch runs with ideal bias currents, holding K and S11.
The result gave 14.3 dB of transient gain at 28 GHz (run ``signoff sim
signoff/etavolt.toml function --corner tt``). The schematic target of 14 dB at
both band edges (Etavolt architecture, Budgets) is not reached. The least S21
from 26 to 30 GHz is 11.8 dB at typical (run ``signoff sim signoff/etavolt.toml
sparam --corner tt``), and the slow corners miss the S21 row.

The scratch sweeps also printed a noise figure that left out the source's own
noise, because an ``sp`` port's resistance is noiseless in ``.noise``, so they
read about 2 dB low. The noise bench drives the input from a separate 290 K
resistor and gives 4.49 dB at typical.

The noise bench then held its source at 317 K, because ngspice adds the
nominal temperature to a resistor's own ``temp`` in ``.noise``. With the
source at 290 K the first cut reads 4.34 dB at tt and 5.31 dB at slow_hot
(``signoff sim signoff/etavolt.toml noise --corner tt``, and ``--corner
slow_hot``). The redesign of both stages, and the rows that still miss after
it, are in the failure notes "S21 at the band edges across corners" and "Noise
figure at 85 C".
