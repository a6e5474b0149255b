Trim search lost its state between operating points
===================================================

The first bench search kept its code and counters as vectors made with
``let``. Each ``op`` makes a new current plot, so the vectors vanished after the
first trial and the search stopped with ngspice errors. The search now makes
its vectors in the ``const`` plot first and assigns them as ``const.name``, which
every later plot can read.

ngspice's ``wrs2p`` also stopped with "No Rbase vector given" after an ``sp``
analysis. The sparam bench sets ``Rbase`` to 50 ohm before writing the file.
