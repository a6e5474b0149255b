C_OUT against C_VDD
===================

When R_O was narrowed to 22 um and Q2 cut to two units, the follower row and
R_O moved left by one pitch while C_VDD stayed where C_REF2 holds it. C_OUT,
placed right of the emit strap and grown to 48 um, then overlapped C_VDD's
Metal5 bottom plate, and the extraction stopped with "the ports rfout and vss
are shorted" (``signoff sim -j 1 --out DIR signoff/etavolt.toml sparam
--corner tt``).

The script now places C_OUT clear of C_VDD's plate by the usual gap wherever
their heights overlap. C_E2 hangs under C_OUT at the same x, and where the
shorter emit strap no longer reaches its top plate, a TopMetal1 strap runs
down from the emit strap to it. DRC and LVS of ``lna_core`` then passed
(``signoff run -j 2 --only drc,lvs signoff/lna_core.toml``, 2026-12-24).
