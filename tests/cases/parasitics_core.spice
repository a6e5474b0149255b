* lna_core, written for the wiring tests with known sums per node
* A second subcircuit with a tank net of its own must not be counted.
.subckt lna_stub tank vss
Cw0 tank vss 5e-15
.ends lna_stub
.subckt lna_core rfin emit1 efoot tank emit efoot2 rfout iref_cb iref_ef vdd vss
X0 tank xef_b2_in cap_cmim l=18u w=18u
X1 emit rfout cap_cmim l=40.41u w=40.41u
X2 rfin emit1 cap_cmim l=12u w=12u
X3 xef_b2_in xef_b2 vss rppd l=0.5u w=7.6u b=0
X4 vdd xef_b2 xef_e2 vss npn13g2 nx=1
X5 xef_e2 emit vss rppd l=0.5u w=80u b=0
X6 tank xcb_base emit1 vss npn13g2 nx=1
Cw1 tank vss 4e-15
Cw2 tank emit1 1.5e-15
Cw3 tank xef_b2_in 0.25f
Cw4 xef_b2_in vss 3e-15
Cw5 xef_b2_in xef_b2 7e-16
Cw6 xef_b2 vss 2e-15
Cw7 xef_b2 xef_e2 4e-16
Cw8 xef_e2 vss 6e-15
Cw9 xef_e2 emit 2.5e-15
Cw10 emit vss 9e-15
Cw11 emit rfout 1.2e-15
Cw12 rfout vss 8e-15
Cw13 rfin vss 2e-15
Cw14 emit1 vss 7e-15
Cw15 rfin
+ emit1 3e-16
Cw16 iref_cb vss 1e-14
Rfloat0 net_1 0 1e15
.ends lna_core
