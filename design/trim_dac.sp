* Four-bit trim current DAC

.subckt trim_dac pbias trim3 trim2 trim1 trim0 iref_cb iref_ef vdd vss

* set the fixed base currents
xmcb_base iref_cb pbias vdd vdd sg13_lv_pmos w=416u l=1u ng=104 as=72.1p ad=70.7p ps=44.0u pd=35.4u
xmef_base iref_ef pbias vdd vdd sg13_lv_pmos w=1211.6u l=1u ng=312 as=205p ad=204p ps=114u pd=106u

* buffer the trim pins
xmp_in3 trim3_n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_in3 trim3_n trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_on3 bit3 trim3_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_on3 bit3 trim3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_in2 trim2_n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_in2 trim2_n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_on2 bit2 trim2_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_on2 bit2 trim2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_in1 trim1_n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_in1 trim1_n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_on1 bit1 trim1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_on1 bit1 trim1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_in0 trim0_n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_in0 trim0_n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_on0 bit0 trim0_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_on0 bit0 trim0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch the cell gates
* Switch the cell gates between pbias and vdd rather than the drains, because a drain
* switch would take its drop from the 0.15 V that the output PMOS has at slow_cold.
xmn_pass3 gate3 bit3 pbias vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_pass3 gate3 trim3_n pbias vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_off3 gate3 bit3 vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_pass2 gate2 bit2 pbias vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_pass2 gate2 trim2_n pbias vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_off2 gate2 bit2 vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_pass1 gate1 bit1 pbias vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_pass1 gate1 trim1_n pbias vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_off1 gate1 bit1 vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_pass0 gate0 bit0 pbias vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_pass0 gate0 trim0_n pbias vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_off0 gate0 bit0 vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* add the binary cells for iref_cb
xmcb_bit3 iref_cb gate3 vdd vdd sg13_lv_pmos w=128u l=1u ng=32 as=23.1p ad=21.8p ps=16.9u pd=10.9u
xmcb_bit2 iref_cb gate2 vdd vdd sg13_lv_pmos w=64u l=1u ng=16 as=12.2p ad=10.9p ps=14.1u pd=5.4u
xmcb_bit1 iref_cb gate1 vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=6.8p ad=5.4p ps=11.4u pd=2.7u
xmcb_bit0 iref_cb gate0 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.1p ad=2.7p ps=10.0u pd=1.4u

* add the binary cells for iref_ef
* The iref_ef unit is 46.6u, 1% above 300/104 of the iref_cb unit, to make up for its lower drain voltage.
xmef_bit3 iref_ef gate3 vdd vdd sg13_lv_pmos w=372.8u l=1u ng=96 as=63.9p ad=62.8p ps=40.3u pd=32.6u
xmef_bit2 iref_ef gate2 vdd vdd sg13_lv_pmos w=186.4u l=1u ng=48 as=32.0p ad=31.4p ps=24.0u pd=16.3u
xmef_bit1 iref_ef gate1 vdd vdd sg13_lv_pmos w=93.2u l=1u ng=24 as=16.7p ad=15.7p ps=16.2u pd=8.2u
xmef_bit0 iref_ef gate0 vdd vdd sg13_lv_pmos w=46.6u l=1u ng=12 as=9.2p ad=7.8p ps=12.5u pd=4.1u

* estimated wire load
cw_pbias pbias vss 20f
cw_iref_cb iref_cb vss 10f
cw_iref_ef iref_ef vss 10f
cw_gate3 gate3 vss 5f
cw_gate2 gate2 vss 5f
cw_gate1 gate1 vss 5f
cw_gate0 gate0 vss 5f

.ends trim_dac
