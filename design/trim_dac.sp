* Four-bit trim current DAC

.subckt trim_dac pbias trim3 trim2 trim1 trim0 iref_cb iref_ef vdd vss

* set the fixed base currents
* The base is 30 units and nominal is 37, so code 0111 is nominal and code 1000 gives +2.7%.
* The LSB is 2.7% of nominal because Q1's mirror raises each step by about 1.27 in IC1,
* its reference running at 2.5 times lower density with more degeneration. In IC1 the
* span is then about -23% to +27%, centred on the slow and fast corners' needs.
xmcb_base iref_cb pbias vdd vdd sg13_lv_pmos w=444.60u l=1u ng=120 as=76.84p ad=75.58p ps=48.89u pd=40.80u
xmef_base iref_ef pbias vdd vdd sg13_lv_pmos w=1294.20u l=1u ng=360 as=221.24p ad=220.01p ps=130.27u pd=122.40u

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
* The unit is 14.82u, 4 fingers of 3.705u, for 104 uA at nominal.
xmcb_bit3 iref_cb gate3 vdd vdd sg13_lv_pmos w=118.56u l=1u ng=32 as=21.41p ad=20.16p ps=18.97u pd=10.88u
xmcb_bit2 iref_cb gate2 vdd vdd sg13_lv_pmos w=59.28u l=1u ng=16 as=11.34p ad=10.08p ps=13.53u pd=5.44u
xmcb_bit1 iref_cb gate1 vdd vdd sg13_lv_pmos w=29.64u l=1u ng=8 as=6.30p ad=5.04p ps=10.81u pd=2.72u
xmcb_bit0 iref_cb gate0 vdd vdd sg13_lv_pmos w=14.82u l=1u ng=4 as=3.78p ad=2.52p ps=9.45u pd=1.36u

* add the binary cells for iref_ef
* The iref_ef unit is 43.14u, 1% above 300/104 of the iref_cb unit, to make up for its lower drain voltage.
* Its 12 fingers are 3.595u each, the nearest width on the 5 nm grid.
xmef_bit3 iref_ef gate3 vdd vdd sg13_lv_pmos w=345.12u l=1u ng=96 as=59.89p ad=58.67p ps=40.51u pd=32.64u
xmef_bit2 iref_ef gate2 vdd vdd sg13_lv_pmos w=172.56u l=1u ng=48 as=30.56p ad=29.34p ps=24.19u pd=16.32u
xmef_bit1 iref_ef gate1 vdd vdd sg13_lv_pmos w=86.28u l=1u ng=24 as=15.89p ad=14.67p ps=16.03u pd=8.16u
xmef_bit0 iref_ef gate0 vdd vdd sg13_lv_pmos w=43.14u l=1u ng=12 as=8.56p ad=7.33p ps=11.95u pd=4.08u

.ends trim_dac
