* extracted core for the noise table tests
.subckt lna_core rfin emit1 efoot tank emit efoot2 rfout iref_cb iref_ef vdd vss
X3 xef_b2_in xef_b2 vss rppd l=0.5u w=3.8u b=0
X6 xef_b2_in xef_b2 vss rppd l=0.5u w=3.8u b=0
X26 tank xcb_base emit1 vss npn13g2 nx=1
X27 tank xcb_base emit1 vss npn13g2 nx=1
X30 vdd xef_b2 xef_e2 vss npn13g2 nx=1
X22 xef_b2 iref_ef vss rppd l=19.19u w=0.5u b=0
.ends lna_core
