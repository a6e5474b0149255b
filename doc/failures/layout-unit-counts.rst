Redraw with more units
======================

Before the new RF sizes were known, the script was run with ten Q1, four Qr1,
six Q2 and two Qr2 units against a scratch schematic with the same counts, to
see whether a redraw would be a change of numbers alone. It was not. DRC and
LVS (``signoff run -j 2 --only drc,lvs`` on a scratch configuration) gave:

- ``TM1.a: Min. TopMetal1 width: 1.64 um`` where the vdd stack reached only
  the edge of C_VDD's top plate,
- C_VDD's bottom plate left floating, because its ground strap sat at the
  row's end and the longer row had moved past the capacitor,
- the second Qr2 unit's emitter left open, because only the first reference
  of the follower row had its R_ER2 drawn.

The script now draws R_ER2 under every Qr2 unit, puts the halves of R_E2
outside the outer references with a TopMetal1 bar joining their feet above
C_F2, holds C_VDD over the end of the follower row, and places the ground
ring below the lowest device. It stops with an error where a stack would miss
its capacitor or two parts would overlap. The same counts then passed DRC and
LVS, and the first cut's counts still pass.

A second trial set took the values then being tried for the new RF sizes:
four Qr1 and three Q2 units, R_S of 16.7 um by 0.5 um, R_O of 26 um, and
larger C_DC, C_IN, C_OUT and C_B1. DRC and LVS failed again:

- R_S, drawn on its side, grew 16.7 um tall and crossed the upper tie strip,
  which shorted rfin to efoot and emit to vss and broke the contact rules
  (Cnt.j, CntB.b2, CntB.c, CntB.d, CntB.j, Sal.e),
- the larger C_DC pushed C_F1 down, so that the TopMetal1 link from R_E1's
  foot ran beside C_DC's top plate (TM1.b, MIM.e),
- the halves of R_E2, 20 um each, reached under R_O (Sal.c).

R_S is now drawn as parallel stripes of at most 4 um standing on the follower's
base bus, R_E2 as stripes of at most 10 um placed in the free room under the
follower row nearest its middle, C_F1 is aligned under C_DC's right edge with
a TopMetal1 link that stays below it, and the input row starts where the wider
of C_DC and C_F1 leaves room. LVS merges parallel stripes, and the kit's rppd
model scales its resistance with 1/w apart from a width offset of 6 nm, so the
stripes simulate within 0.2% of the one resistor of the schematic. A first try set the R_S stripes 0.4 um
apart and failed Sal.b (SalBlock space 0.42 um), so they are now 1 um apart.
The trial set then passed DRC and LVS, and the rules bench gave an LU.b
distance of 8.63 um and no wide-metal fault.
