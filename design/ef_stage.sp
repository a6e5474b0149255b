* Emitter-follower output stage

.subckt ef_stage tank emit efoot2 rfout iref vdd vss

* input coupling, 0.58 pF against the follower's 24 fF
xc_in tank b2_in cap_cmim w=19.7u l=19.7u
cw_in_bottom b2_in vss 6f  $ estimated wire load and bottom plate
* series base resistor, 42 ohm, against the follower's negative input resistance
xr_s b2_in b2 vss rppd w=4u l=0.385u b=0

* Q2, four units at 0.6 mA for fT near 260 GHz
xq2_1  vdd b2 e2 vss npn13G2 Nx=1
xq2_2  vdd b2 e2 vss npn13G2 Nx=1
xq2_3  vdd b2 e2 vss npn13G2 Nx=1
xq2_4  vdd b2 e2 vss npn13G2 Nx=1

* R_O, 12 ohm, keeps the output resistance positive against the tank's inductive source
xr_o e2 emit vss rppd w=20u l=0.66u b=0

* emitter foot and bypass
xr_e2 efoot2 vss vss rppd w=40u l=0.5u b=0
xc_f2 efoot2 vss cap_cmim w=26u l=26u

* output coupling, 1.1 pF in series with the pad, which sets the load that L_E2 tunes
xc_out emit rfout cap_cmim w=27.4u l=27.4u
cw_out_bottom rfout vss 10f  $ estimated wire load and bottom plate

* base feed, 10 kohm to stay off the tank
xr_b2 iref b2 vss rppd w=0.5u l=19.2u b=0

* reference, one unit at 0.3 mA
xqr2 iref ref_base ref_e vss npn13G2 Nx=1
* 92 mV, Q2's 74 mV across R_O (12), L_E2 (13.5) and R_E2 (5) plus VT ln 2 for the density step
xr_er2 ref_e vss vss rppd w=2u l=2.12u b=0
* base current drop eight times R_B2's, so the ratio ignores beta
xr_br2 iref ref_base vss rppd w=0.5u l=155u b=0
xc_ref iref vss cap_cmim w=20u l=20u
cw_iref iref vss 5f  $ estimated wire load

* wire loads of the RF nets
cw_b2 b2 vss 5f  $ estimated wire load
cw_e2 e2 vss 8f  $ estimated wire load
cw_vdd vdd vss 10f  $ estimated wire load

* local supply decoupling for the follower collector
xc_vdd vdd vss cap_cmim w=36u l=36u
.ends ef_stage
