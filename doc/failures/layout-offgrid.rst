Off-grid placement after the redraw
===================================

The first redraw at the new RF sizes failed DRC in twelve off-grid rules
(``gatpoly_drw_Offgrid``, ``cont_drw_Offgrid``, ``metal1_drw_Offgrid``,
``mim_drw_Offgrid``, ``vmim_drw_Offgrid`` and others, 1,900 markers in all;
run ``signoff run -j 2 signoff/lna_core.toml``). LVS, extraction and the
rules bench passed. The script placed each PCell at a point computed from the
sizes, such as 0.43 um below the tie strip less a resistor length of 12.618 um,
and the new lengths and capacitor sides put those points off the kit's 5 nm
grid, so every shape of the cell moved off it too.

Every PCell and capacitor is now placed at a point snapped to the 5 nm grid,
as the script's own boxes already were. The same run then passed DRC.
