Operating point lost at hot corners
===================================

Failure
-------

With the sizes of the second RF attempt, ``signoff sim bench/crossings.toml
noise --corner fast_hot_lv`` printed ``Error: Transient op failed, timestep too
small`` and voided the run, while the sparam bench at the same corner ran. In
copies of the benches, nearby sizes failed now and then at slow_hot and
slowhbt_fastrc_hot, with no pattern in the values.

Cause
-----

The first ``op`` of the trim search starts from an all-zero guess at the
corner's temperature and supply. ngspice reports that the HBT temperature
limiting function received NaN, gmin and source stepping fail, and the
transient operating point stops. The corner's temperature is then never read,
``v(tsense)`` is invalid, and the rest of the run goes on at the wrong
temperature. The bench voids such a run through its ``Error:`` lines, so no
wrong figure is reported, but the row is left unmeasured.

Fix
---

Options were tried first on copies of the failing decks. ``.option noopiter``,
``.option gmin=1e-11`` and ``.option rshunt=1e12``, alone and together, each
cured some failing decks and broke others that had passed. ``.option noopiter
gmin=1e-11`` in the four RF benches cured the fast_hot_lv run, but with L_E1
at 0.6 nH during the third attempt ``signoff sim signoff/etavolt.toml noise
--corner slow_hot`` failed with it.

Nodesets on the bias nodes cured all eleven failing decks that were kept and
changed no figure of the runs that had passed. The sparam, noise, function and
p1db benches now carry:

.. code-block:: text

   .nodeset v(xdut.pbias)={vdd-0.39} v(xdut.xbias.base)=0.7 v(xdut.iref_cb)=0.84
   + v(xdut.iref_ef)={vdd-0.13}

They name only nodes outside ``lna_core``, because ngspice ignores a nodeset on
a node that does not exist (with a warning), and the core's inner names change
when the extracted core replaces the schematic. A first set of six, with two
more on Q1's and Q2's bases, still failed in one scratch run with other sizes
(ten Q1 units and two Q2 units) at slowhbt_fastrc_hot, where the final four
passed. With them all twenty sparam and noise runs at the four corners and six
crossings complete on the final sizes, as do the function and p1db runs at tt,
and every figure equals that of the run with six nodesets. The nodesets make
the failure rarer but need not rule it out, so a change of sizes must be run
again at every corner and crossing.

The trim search in ``bench/trim_search.sp`` itself does not check that its
first ``op`` converged, and the trim bench (``etavolt/trim.py``), which
includes it without nodesets, can meet the same failure.

On the extracted core
---------------------

With the values of the extracted core (see the RF stages note, Extracted
core), ``signoff sim -j 1 --out DIR signoff/etavolt.toml trim --corner
slow_hot --samples 0`` fails. An ``op`` of the search stops with ``Transient
op failed, timestep too small``, and the bench's check then reads IC1 as 0 uA
and voids the run with its ``Error:`` line. The closing transient of the same
run settles at 621 uA, so the circuit itself starts. The schematic design's
values passed the same command (4.05 mW). No row uses the trim bench at
slow_hot, and the trim bench at tt, slow_cold and fast_cold, and the sparam and
noise benches at every corner and crossing, complete. Nodesets in the trim
bench, as in the RF benches, are the likely fix and were not tried.

Later
-----

The nodesets did not rule the failure out: on the extracted core a mismatch
sample at slow_hot lost its operating point again. The RF benches now reach
every operating point by a transient start of the supplies, and the nodesets
are gone from them (see "Operating point lost on a mismatch sample").
