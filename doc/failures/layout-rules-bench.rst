Rules bench that measured nothing
=================================

The first version of ``layout/rules.py`` printed no Metal1 space beside wide
metal on the drawn core (``m1: no metal within 2.2 um of wide metal``) and a
least Metal2 to Metal5 space of 1.4 um, although KLayout's plain space check
found Metal1 pairs 0.22 um apart. The separation check between the metal and
its wide part ran shielded, so the wide line's own edges, which lie on the
metal's edges, hid every neighbour. It would have passed any layout. The
check now runs unshielded and drops pairs at zero distance, and it gives a
least space of 0.22 um on Metal1 and 0.44 um on Metal2 to Metal5 for the first
cut (``$PYTHON_EXE layout/rules.py build/layout/lna_core.gds --cell
lna_core``). The tests build small layouts with a neighbour at a known
distance beside each kind of wide line, so a check that sees nothing fails
them.

The sign-off command refused the bench twice before it ran:

- ``bench rules needs cell, the cell that it measures``, fixed by naming
  ``lna_core`` in the bench.
- ``the command of bench rules never read $SIGNOFF_NETLIST``, fixed by giving
  the extracted netlist to the script, which now fails unless it holds as
  many npn13G2 as the drawing places.

The venv has no klayout module, so the bench and its tests run the script
with ``$PYTHON_EXE``, as ``make layout`` does.
