Model in Icarus
===============

Failure
-------

The first version of ``model/etavolt_lna.sv`` wrote its node matrix from
automatic tasks and ran in an ``always @*`` block. vvp (Icarus 13) ended with
a segmentation fault on the first evaluation, and a testbench that set the
inputs in their declarations read zero on every output, because the block
had not run at time 0.

Cause
-----

A copy with a few ``$display`` calls added ran without crashing, and the
crash went away when the automatic tasks were made static (in the same edit
that moved the evaluation into one task). It is taken to lie in vvp's
handling of automatic tasks that write module arrays through output
arguments, and was not narrowed further. The zero outputs came from the event
control, which waits for a change that an initial value in a declaration
never makes.

Fix
---

The model's tasks and functions are static, none of them is recursive, and
the evaluation is one task called from ``initial #0`` and from an ``always``
block on the six inputs. A test compares the Icarus results with a separate
Python solution of the same network at five frequencies.
