* extracted core, cut down
.subckt lna_core rfin emit1 efoot tank emit efoot2 rfout iref_cb iref_ef vdd vss
X12 rfin emit1 cap_cmim l=12u w=12u
X26 tank xcb_base emit1 vss npn13g2 nx=1
Cw0 tank vss 1.0e-14
Cw1 tank xef_b2_in 2.0e-15
Cw2 emit1 xcb_base 3.0e-15
Cw3 emit1 emitter_ 5.0e-16
Cw4 net_37_82_n13_495 vss 1.0e-15
Cw5 emit rfout 8.0e-15
Cw6 iref_cb tank 4.0e-15
Cw7 xef_e2 emit 1.4e-14
Cw8 xef_b2 vss 7f
Cw9 iref_cb iref_ef 5.0e-16
.ends lna_core
