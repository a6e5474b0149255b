* operating points from a transient start of the supplies
* A plain op can fail on a mismatch sample at slow_hot, and its own transient fallback then
* stops on a NaN in the HBTs' self-heating and leaves the core in its zero state. With these
* options every op, the search's and the analysis's own, is a transient in which every node
* starts at 0 V and the supplies sit at their DC level. The PMOS mirror then starts fully on
* and can start the core without its start-up circuit, so this start is no test of that
* circuit, which the startup and bias_chain benches judge. Gear damps the ringing of the
* bench inductors, which trapezoidal steps keep. At the default reltol the start stopped on
* a NaN in the HBTs' self-heating for some sizes of the follower, and 1e-4 ran every one.
* The start lasts 60 us, because the sparam figures still move by 0.07 dB after 3 us and no
* longer move after 60 us. A source with a
* transient waveform is held at its value at time 0, so a deck whose supplies ramp from 0
* cannot use this start.
option method=gear reltol=1e-4
optran 0 0 0 100n 60u 0
