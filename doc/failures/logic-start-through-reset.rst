Search begun by a start held through reset
==========================================

Failure
-------

A search must begin only on a rising edge of start. In the testbench case
``reset_with_start_held`` the tester holds start high, asserts rst_n in the
middle of a search and releases it. No rising edge of start follows, yet the
controller raises measure 69 clocks after the release and searches again. The
case fails on the RTL and on a netlist synthesized from it with Yosys.

A tester that holds start across a reset will therefore see a search it did not
ask for. Its own rising edge of start then arrives during that search and is
ignored.

Cause
-----

The synchronizer of start is reset to zero. When the reset is released with
start high, the synchronizer shifts in ones and its edge detector sees a 0 to 1
step that never happened at the pin.

Fix
---

Reset the start synchronizer to ones (``start_sync <= '1``), so that a start
held through reset must fall and rise again before a search begins. With that
change in ``rtl/trim_ctrl.sv`` every case of the testbench passes on the RTL,
and the case ``reset_with_start_held`` stays in the testbench.
