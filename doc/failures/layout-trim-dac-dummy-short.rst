Trim DAC dummies shorting every net
===================================

The first drawing of ``trim_dac`` failed both DRC and LVS. DRC reported one
``Slt.c.M1`` marker (Metal1 wider than 30 um without a slit), and LVS
reported every port shorted to pbias (``signoff run -j 2 --only drc,lvs
signoff/trim_dac.toml``, 2026-12-24, before the first commit of the block).

The script joins each dummy unit's first source strip to its gate bar with a
short Metal1 box. That box was given the strip's two x coordinates where the
box primitive takes x1, y1, x2, y2, so it became one Metal1 rectangle from
the first dummy across the whole block, over the logic and both arrays. It
touched every Metal1 net on its way.

The box is now drawn from the strip's x range and the gate bar's y range. The
same run then passed DRC and LVS.
