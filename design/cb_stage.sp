* Common-base input stage

.subckt cb_stage rfin emit1 efoot tank iref vss

* input DC block, 1 pF (6 ohm at 28 GHz), so the source never sets IC1
xc_dc rfin emit1 cap_cmim w=26u l=26u
cw_dc_bottom emit1 vss 10f  $ estimated wire load and bottom plate

* Q1, eight units at 65 uA for 1/gm = 50 ohm, rb/50 near 0.16 and fT near 68 GHz
xq1_1  tank base emit1 vss npn13G2 Nx=1
xq1_2  tank base emit1 vss npn13G2 Nx=1
xq1_3  tank base emit1 vss npn13G2 Nx=1
xq1_4  tank base emit1 vss npn13G2 Nx=1
xq1_5  tank base emit1 vss npn13G2 Nx=1
xq1_6  tank base emit1 vss npn13G2 Nx=1
xq1_7  tank base emit1 vss npn13G2 Nx=1
xq1_8  tank base emit1 vss npn13G2 Nx=1

* emitter foot, 106 ohm plus L_E1's 9 ohm drop 60 mV at 0.52 mA
xr_e1 efoot vss vss rppd w=4u l=1.38u b=0
* bypass, 1 pF
xc_f1 efoot vss cap_cmim w=26u l=26u

* base feed and decoupling, 2 kohm and 1 pF for an RC of 2 ns
xr_b1 iref base vss rppd w=1u l=7.5u b=0
xc_b1 base vss cap_cmim w=26u l=26u
cw_base base vss 5f  $ estimated wire load

* reference, two units at 52 uA
xqr1_1 iref ref_base ref_e1 vss npn13G2 Nx=1
xqr1_2 iref ref_base ref_e2 vss npn13G2 Nx=1
* 66 mV, Q1's 60 mV drop plus VT ln(65/52) for the density step
xr_er1_1 ref_e1 vss vss rppd w=1u l=4.64u b=0
xr_er1_2 ref_e2 vss vss rppd w=1u l=4.64u b=0
* base current drop five times R_B1's, so the mirror ratio ignores beta
xr_br1 iref ref_base vss rppd w=1u l=38.6u b=0
xc_ref iref vss cap_cmim w=10u l=10u
cw_iref iref vss 5f  $ estimated wire load

* wire loads of the RF nets
cw_emit emit1 vss 8f  $ estimated wire load
cw_tank tank vss 8f  $ estimated wire load
.ends cb_stage
