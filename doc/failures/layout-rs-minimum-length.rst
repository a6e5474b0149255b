R_S below the rppd minimum length
=================================

LVS of the first cut failed on one device::

    xef/xr_s is rppd W=4 L=0.385 in the schematic and W=4 L=0.5 in the layout

The schematic gives R_S a length of 0.385 um, but the kit's rppd PCell
raises any length under 0.5 um to 0.5 um (it prints ``Length < 0.5``), and
the kit's DRC deck holds the salicide block of an rppd to at least 0.5 um
(Rppd.e). No legal drawing can therefore match the schematic, and the drawn
R_S is about 50 ohm at typical against the schematic's 42 ohm. The run was
``signoff run -j 2 signoff/lna_core.toml`` (check lvs).

The rest of the drawing was checked against a scratch copy of the stripped
schematics in which only R_S was changed to ``w=4u l=0.5u``. DRC, LVS,
extraction, the rules bench and the planted fault all passed on it (run
``signoff run -j 2`` on a copy of ``signoff/lna_core.toml`` that points at
that schematic).

The fix belonged to the schematic, which had to give R_S a length of at least
0.5 um. The final RF sizes give it 20 um by 0.5 um (10 ohm). The drawing
takes it as five parallel stripes of 4 um, and LVS of the redrawn core
matched (run ``signoff run -j 2 signoff/lna_core.toml``).
