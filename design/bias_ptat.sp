* PTAT bias core

.subckt bias_ptat pbias vdd vss

* close the loop with the PMOS mirror
xmp_base base pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96 as=66.6p ad=65.3p ps=41.3u pd=32.6u
xmp_diode pbias pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96 as=66.6p ad=65.3p ps=41.3u pd=32.6u

* set VBE on the unit side
xq1a base base vss vss npn13G2 Nx=1
xq1b base base vss vss npn13G2 Nx=1
xq1c base base vss vss npn13G2 Nx=1
xq1d base base vss vss npn13G2 Nx=1
xq1e base base vss vss npn13G2 Nx=1
xq1f base base vss vss npn13G2 Nx=1
xq1g base base vss vss npn13G2 Nx=1
xq1h base base vss vss npn13G2 Nx=1

* develop delta-VBE on the eight-times side
* The collectors sit at the PMOS diode voltage, so at low supply and cold the
* base-collector junction is forward biased (0.15 V at slow_cold). This costs no current.
xq2a pbias base emitter vss npn13G2 Nx=8
xq2b pbias base emitter vss npn13G2 Nx=8
xq2c pbias base emitter vss npn13G2 Nx=8
xq2d pbias base emitter vss npn13G2 Nx=8
xq2e pbias base emitter vss npn13G2 Nx=8
xq2f pbias base emitter vss npn13G2 Nx=8
xq2g pbias base emitter vss npn13G2 Nx=8
xq2h pbias base emitter vss npn13G2 Nx=8

* convert delta-VBE to current
xr_ptat emitter vss vss rppd w=2u l=5.55u b=0

* sense the core current against a weak pull-down
* Keep the pull-down long, because its saturation current is the start-up draw after start.
xmp_sense sense pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.4p ad=2.7p ps=10.0u pd=1.4u
xmn_pulldown sense vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* pull pbias low while the core is off
xmp_invert kick sense vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn_invert kick sense vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn_kick pbias kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load
cw_pbias pbias vss 20f
cw_base base vss 10f
cw_emitter emitter vss 5f
cw_sense sense vss 2f
cw_kick kick vss 2f

.ends bias_ptat
