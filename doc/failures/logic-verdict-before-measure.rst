Verdict edge taken before measure rose
======================================

Failure
-------

Only a rising edge of verdict_valid while measure is high may count as the
verdict. A tester edge that reached the pin one or two clocks before measure
rose was still taken as the verdict. Such an edge carries the comparator's
reading of an earlier moment, so with a fast tester the bit could be decided
on a current that had not been strobed for this trial. The testbench case
``verdicts_up_to_measure`` strobes every other cycle with the wrong verdict
until measure rises, then strobes once with the right one. It failed in all
four of its searches.

Cause
-----

verdict_valid passes a two-stage synchronizer before its edge detector, so an
edge is seen two clocks after it reaches the pin. The controller compared that
delayed edge with the present state, in which measure had already risen.

Fix
---

The controller keeps measure's last two values (``measure_age``) and takes a
verdict edge only when measure has been high for both, which matches the
synchronizer's delay. An edge that reaches the pin after measure rises is still
taken. With the fix every case passes, and with the old condition on a copy of
the RTL the four ``verdicts_up_to_measure`` searches fail.
