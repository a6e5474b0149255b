PTAT core current against its law, drawn core alone

* core under test, started by the supply ramp
xdut pbias vdd 0 bias_ptat

* ramp the supply from zero through the source resistance
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1

* load pbias with the trim DAC's schematic at code 1000, its outputs sunk to ground
.include ../design/trim_dac.sp
xdac pbias vdd 0 0 0 iref_cb iref_ef vdd 0 trim_dac
vsink_cb iref_cb 0 0
vsink_ef iref_ef 0 0

* copy the core's current through a replica of the diode, its drain held at pbias
xmcopy copy pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96 as=66.6p ad=65.3p ps=41.3u pd=32.6u
vcopy copy held 0
ehold held 0 pbias 0 1

* measure a replica of the PTAT resistor chain at the same temperature
vreplica r0 0 0.05
xr_1 r0 r1 0 rppd w=4u l=2.63u b=0
xr_2 r1 r2 0 rppd w=4u l=2.63u b=0
xr_3 r2 r3 0 rppd w=4u l=2.63u b=0
xr_4 r3 0 0 rppd w=4u l=2.63u b=0

* thermal voltage at the run's temperature
bvt vt 0 v = 1.380649e-23*(temper + 273.15)/1.602176634e-19

.option reltol=1e-4 method=gear

.control
* ramp up and let the core settle
tran 20n 40u
meas tran icopy find i(vcopy) at=40u
meas tran icopy_early find i(vcopy) at=30u
meas tran ireplica find i(vreplica) at=40u
meas tran vt_run find v(vt) at=40u

* compare the copy with VT ln 8 / R
let r_ptat = 0.05/abs(ireplica)
let ilaw = vt_run*ln(8)/r_ptat
let iout_ua = 1e6*icopy
let ilaw_ua = 1e6*ilaw
let law_err_pct = 100*(icopy/ilaw - 1)
let drift_pct = 100*(icopy/icopy_early - 1)
echo "iout_ua = $&iout_ua"
echo "ilaw_ua = $&ilaw_ua"
echo "r_ptat_ohm = $&r_ptat"
echo "drift_pct = $&drift_pct"
echo "law_err_pct = $&law_err_pct"
.endc
.end
