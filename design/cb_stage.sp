* Common-base input stage

.subckt cb_stage rfin emit1 efoot tank iref vss

* input DC block, 0.22 pF, so the source never sets IC1
* With L_E1 it moves the source towards Q1's noise optimum, worth 0.08 dB of NF at slow_hot
* against 0.3 pF. Below 0.2 pF S11 rises above -10 dB at fast_cold.
xc_dc rfin emit1 cap_cmim w=12u l=12u

* Q1, seven units at 74 uA for 1/gm = 50 ohm
* Each unit puts about 2 fF of collector on the tank. Seven rather than eight let L_C1 grow
* and gain about 0.45 dB at both band edges with the macro's wiring on the tank, for no NF
* at slow_hot once L_C1 is re-centred. Six cost 0.3 dB of NF there through rb.
xq1_1  tank base emit1 vss npn13G2 Nx=1
xq1_2  tank base emit1 vss npn13G2 Nx=1
xq1_3  tank base emit1 vss npn13G2 Nx=1
xq1_4  tank base emit1 vss npn13G2 Nx=1
xq1_5  tank base emit1 vss npn13G2 Nx=1
xq1_6  tank base emit1 vss npn13G2 Nx=1
xq1_7  tank base emit1 vss npn13G2 Nx=1

* emitter foot, 106 ohm plus L_E1's 8.8 ohm drop 60 mV at 0.52 mA
xr_e1 efoot vss vss rppd w=4u l=1.367u b=0
* bypass, 1 pF
xc_f1 efoot vss cap_cmim w=25.82u l=25.82u

* base feed and decoupling, 2 kohm and 1.6 pF
xr_b1 iref base vss rppd w=1u l=7.468u b=0
xc_b1 base vss cap_cmim w=32.76u l=32.76u

* reference, four units at 26 uA
xqr1_1 iref ref_base ref_e1 vss npn13G2 Nx=1
xqr1_2 iref ref_base ref_e2 vss npn13G2 Nx=1
xqr1_3 iref ref_base ref_e3 vss npn13G2 Nx=1
xqr1_4 iref ref_base ref_e4 vss npn13G2 Nx=1
* 3.47 kohm each, 90 mV: Q1's 60 mV drop plus VT ln(74/26) for the density step,
* trimmed by 3 mV so that 104 uA of reference, the nominal code 0111, gives 520 uA
xr_er1_1 ref_e1 vss vss rppd w=1u l=13.13u b=0
xr_er1_2 ref_e2 vss vss rppd w=1u l=13.13u b=0
xr_er1_3 ref_e3 vss vss rppd w=1u l=13.13u b=0
xr_er1_4 ref_e4 vss vss rppd w=1u l=13.13u b=0
* base current drop equal to R_B1's, so the mirror ratio ignores beta
xr_br1 iref ref_base vss rppd w=1u l=38.421u b=0
xc_ref iref vss cap_cmim w=10u l=10u
.ends cb_stage
