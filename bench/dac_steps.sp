Trim DAC steps bench

* supply the block
vsupply vdd 0 dc {vdd}

* bias pbias from a diode of the core's size at the core's current
xmp_diode pbias pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96 as=66.6p ad=65.3p ps=41.3u pd=32.6u
icore pbias 0 dc {icore}

* hold both outputs where the macro holds them at code 1000
vcb iref_cb 0 dc {vdd - vds_cb}
vef iref_ef 0 dc {vdd - vds_ef}

* drive the trim pins from the swept code
vcode code 0 dc 0
btrim3 trim3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
btrim2 trim2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim1 trim1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim0 trim0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))

* place the block under test
xdac pbias trim3 trim2 trim1 trim0 iref_cb iref_ef vdd 0 trim_dac

.control

* step through the 16 codes
dc vcode 0 15 1
set wr_singlescale
set wr_vecnames
wrdata dac_steps.txt i(vcb) i(vef)
print i(vcb) i(vef)
.endc
.end
