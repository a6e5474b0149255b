* Two-level cell for the npn13G2 unit tests

.subckt stage c e ref vss
xq_1 c b e vss npn13G2 Nx=1
xq_2 c b e vss npn13G2 Nx=1
xq_3 c b e vss npn13G2 Nx=1
xq_4 c b e vss npn13G2 Nx=1
xq_5 c b e vss npn13G2 Nx=1
xq_6 c b e vss npn13G2 Nx=1
xq_7 c b e vss npn13G2 Nx=1
xq_8 c b e vss npn13G2 Nx=1
xr_b ref b vss rppd w=1u l=2u b=0
xqr_1 ref b ref_e1 vss npn13G2 Nx=1
xqr_2 ref b ref_e2 vss npn13G2 Nx=1
xr_e1 ref_e1 vss vss rppd w=1u l=4u b=0
xr_e2 ref_e2 vss vss rppd w=1u l=4u b=0
.ends stage

.subckt cell out in ref big vss
xs out in ref vss stage
xbig_1 big big vss vss npn13G2 Nx=8
xbig_2 big big vss vss npn13G2 Nx=8
xdummy_1 vss vss vss vss npn13G2 Nx=1 selft=0
xdummy_2 vss vss vss vss npn13G2 Nx=1 selft=0
xdummy_3 vss vss vss vss npn13G2 Nx=1 selft=0
xdummy_4 vss vss vss vss npn13G2 Nx=1 selft=0
xdummy_5 vss vss vss vss npn13G2 Nx=1 selft=0
xdummy_6 vss vss vss vss npn13G2 Nx=1 selft=0
xdummy_7 vss vss vss vss npn13G2 Nx=1 selft=0
xdummy_8 vss vss vss vss npn13G2 Nx=1 selft=0
.ends cell
