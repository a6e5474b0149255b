* PTAT bias core

.subckt bias_ptat pbias vdd vss

* close the loop with the PMOS mirror
xmp_base base pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96 as=66.6p ad=65.3p ps=41.3u pd=32.6u
xmp_diode pbias pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96 as=66.6p ad=65.3p ps=41.3u pd=32.6u

* set VBE on the unit side
* Sixteen instances a side, because each instance draws its own 10% area error and
* the pair's delta-VBE error falls as the root of the count (1.8% sigma of IC1 here).
xq1_1 base base vss vss npn13G2 Nx=1
xq1_2 base base vss vss npn13G2 Nx=1
xq1_3 base base vss vss npn13G2 Nx=1
xq1_4 base base vss vss npn13G2 Nx=1
xq1_5 base base vss vss npn13G2 Nx=1
xq1_6 base base vss vss npn13G2 Nx=1
xq1_7 base base vss vss npn13G2 Nx=1
xq1_8 base base vss vss npn13G2 Nx=1
xq1_9 base base vss vss npn13G2 Nx=1
xq1_10 base base vss vss npn13G2 Nx=1
xq1_11 base base vss vss npn13G2 Nx=1
xq1_12 base base vss vss npn13G2 Nx=1
xq1_13 base base vss vss npn13G2 Nx=1
xq1_14 base base vss vss npn13G2 Nx=1
xq1_15 base base vss vss npn13G2 Nx=1
xq1_16 base base vss vss npn13G2 Nx=1

* develop delta-VBE on the eight-times side
* The collectors sit at the PMOS diode voltage, so at low supply and cold the
* base-collector junction is forward biased (0.15 V at slow_cold). This costs no current.
xq2_1 pbias base emitter vss npn13G2 Nx=8
xq2_2 pbias base emitter vss npn13G2 Nx=8
xq2_3 pbias base emitter vss npn13G2 Nx=8
xq2_4 pbias base emitter vss npn13G2 Nx=8
xq2_5 pbias base emitter vss npn13G2 Nx=8
xq2_6 pbias base emitter vss npn13G2 Nx=8
xq2_7 pbias base emitter vss npn13G2 Nx=8
xq2_8 pbias base emitter vss npn13G2 Nx=8
xq2_9 pbias base emitter vss npn13G2 Nx=8
xq2_10 pbias base emitter vss npn13G2 Nx=8
xq2_11 pbias base emitter vss npn13G2 Nx=8
xq2_12 pbias base emitter vss npn13G2 Nx=8
xq2_13 pbias base emitter vss npn13G2 Nx=8
xq2_14 pbias base emitter vss npn13G2 Nx=8
xq2_15 pbias base emitter vss npn13G2 Nx=8
xq2_16 pbias base emitter vss npn13G2 Nx=8

* shorted dummy units at both ends of each npn row
* Self-heating is off because eight thermal nodes at zero power stop the operating point.
xq_dummy_1 vss vss vss vss npn13G2 Nx=1 selft=0
xq_dummy_2 vss vss vss vss npn13G2 Nx=1 selft=0
xq_dummy_3 vss vss vss vss npn13G2 Nx=1 selft=0
xq_dummy_4 vss vss vss vss npn13G2 Nx=1 selft=0
xq_dummy_5 vss vss vss vss npn13G2 Nx=1 selft=0
xq_dummy_6 vss vss vss vss npn13G2 Nx=1 selft=0
xq_dummy_7 vss vss vss vss npn13G2 Nx=1 selft=0
xq_dummy_8 vss vss vss vss npn13G2 Nx=1 selft=0

* convert delta-VBE to current
* The area is large only for matching, since the resistor alone sets the core current.
* Four equal segments in series are drawn side by side. Each is 2.63u long, so that with its
* two contact heads the chain keeps the single 11.32u resistor's value.
xr_ptat_1 emitter ptat1 vss rppd w=4u l=2.63u b=0
xr_ptat_2 ptat1 ptat2 vss rppd w=4u l=2.63u b=0
xr_ptat_3 ptat2 ptat3 vss rppd w=4u l=2.63u b=0
xr_ptat_4 ptat3 vss vss rppd w=4u l=2.63u b=0

* sense the core current against a weak pull-down
* Keep the pull-down long, because its saturation current is the start-up draw after start.
xmp_sense sense pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.4p ad=2.7p ps=10.0u pd=1.4u
xmn_pulldown sense vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* pull pbias low while the core is off
xmp_invert kick sense vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn_invert kick sense vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn_kick pbias kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias_ptat
