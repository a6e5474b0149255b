* Units as signoff's extraction writes them where the schematic has an Nx of 8, for the npn13G2 unit tests
.subckt cell out in ref big vss
X0 out xs_b in vss npn13g2 nx=8
X1 big big vss vss npn13g2 nx=8
X2 big big vss vss npn13g2 nx=8
X3 vss vss vss vss npn13g2 nx=8
X4 ref xs_b emitter vss npn13g2 nx=1
X5 ref xs_b emitter_ vss npn13g2 nx=1
X6 ref xs_b vss rppd w=1u l=2u b=0
X7 emitter vss vss rppd w=1u l=4u b=0
X8 emitter_ vss vss rppd w=1u l=4u b=0
Cw0 out vss 1.5f
Cw1 xs_b vss 0.25f
.ends cell
