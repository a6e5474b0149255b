Zero delay target for abc
=========================

Failure
-------

The first runs of ``flow/run.sh`` gave Yosys's abc a delay target of 0 ps
(``-D 0`` in ``1_2_yosys.log``, and 0 in ``clock_period.txt``). The platform
takes the target from the SDC, from a line ``set clk_period`` or from a
number after ``-period``. The SDC then named its period ``clock_period`` and
passed it to ``create_clock`` as a variable, so neither form matched and the
flow took 0 without a warning. abc then maps for the least delay at any area.

Fix
---

``flow/constraint.sdc`` sets ``clk_period`` and gives it to ``create_clock``,
and a comment above it says why. The flow then passes ``-D 20000``. For this
controller the routed netlist and DEF came out the same as with the zero
target, so no slack, count or area changed. Run:
``signoff sim --out build/work_flow/run build/work_flow/etavolt.toml flow
--corner tt`` on 2026-12-24, before and after the change.
