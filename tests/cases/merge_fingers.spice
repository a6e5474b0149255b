* Fingers as Magic writes them, for the joining tests
.subckt cell out in vdd vss
X0 out g vdd vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=3u l=1u pre_layout=0
X1 vdd g out vdd sg13_lv_pmos ad=3p pd=12u as=5p ps=20u w=3u l=1u pre_layout=0
X2 out g vdd vdd sg13_lv_pmos ad=7p pd=28u as=11p ps=44u w=3u l=1u pre_layout=0
X3 out h vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=1u pre_layout=0
X4 out g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X5 in g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
X6 vss g in vss sg13_lv_nmos ad=2p pd=6u as=3p ps=9u w=2u l=0.13u ng=2 pre_layout=0
X7 out in vss vss npn13G2 Nx=1
C0 out vss 1.5f
C1 g vss 0.25f
.ends cell
