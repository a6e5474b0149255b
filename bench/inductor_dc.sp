Etavolt bias with low-DC-resistance inductors

.include ../design/lna_core.sp
.include ../design/etavolt_lna.sp
.include models/ind_q10.sp
.include models/ind_lowdc.sp
.include models/pad_bump.sp

* DC resistance of the three inductors as a fraction of ind_q10's
.param dcfrac=0.1

* device under test with the low-DC-resistance inductors
* The values follow the benches' own in dut.sp.
xdut rfin emit1 efoot tank emit efoot2 rfout trim3 trim2 trim1 trim0 vdd 0 etavolt_lna
xle1 emit1 efoot ind_lowdc l=0.5n dc={dcfrac}
xlc1 vcc tank ind_lowdc l=0.4145n dc={dcfrac}
xle2 emit efoot2 ind_lowdc l=0.2n dc={dcfrac}
xpad_in rfin pin pad_bump
xpad_out rfout pout pad_bump

* corner temperature, read back by the trim search
btemp tsense 0 v=temper
rtemp tsense 0 1meg

* trim pins from the tester, code 1000 until the search sets them
vtrim3 t3 0 {vdd}
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k

* supplies and tester contacts
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
rsrc pin 0 50
rload pout 0 50

* both inductor models alone, each fed 1 A at DC and 1 A at 28 GHz
iq10 0 nq10 dc 1 ac 1
xq10 nq10 0 ind_q10 l=0.5n
ilowdc 0 nlowdc dc 1 ac 1
xlowdc nlowdc 0 ind_lowdc l=0.5n

* start the operating point near the bias point, as the RF benches do
.nodeset v(xdut.pbias)={vdd-0.39} v(xdut.xbias.base)=0.7 v(xdut.iref_cb)=0.84
+ v(xdut.iref_ef)={vdd-0.13}

.control

* compare the models at DC and at 28 GHz
op
let rdc_ratio = v(nlowdc)/v(nq10)
print rdc_ratio
ac lin 1 28e9 28e9
let z28_re_err_pct = 100*(real(v(nlowdc))/real(v(nq10)) - 1)
let z28_im_err_pct = 100*(imag(v(nlowdc))/imag(v(nq10)) - 1)
print z28_re_err_pct z28_im_err_pct

* make the vectors that outlive the searches in the const plot
setplot const
let code_lowdc = 0
let ic2_lowdc_ua = 0
let power_lowdc_mw = 0
let ic2_q10_ua = 0
let power_q10_mw = 0

* trim and power up with a tenth of the DC resistance
.include trim_search.sp
let const.code_lowdc = const.code
let const.ic2_lowdc_ua = const.ic2_ua
let const.power_lowdc_mw = -1e3*(v(vdd)*i(vdd) + v(vcc)*i(vcc))

* trim the same sample again with ind_q10's DC resistance
* Only operating points are solved here, where ind_q10 is a resistor of 2 pi 28 GHz L / 10,
* so raising rdc to that value is ind_q10 exactly.
alterparam dcfrac=1
reset
.include trim_search.sp
let const.ic2_q10_ua = const.ic2_ua
let const.power_q10_mw = -1e3*(v(vdd)*i(vdd) + v(vcc)*i(vcc))

* report both against each other
setplot const
let ic2_lowdc_shift_pct = 100*(ic2_lowdc_ua/ic2_q10_ua - 1)
print code_lowdc ic2_lowdc_ua ic2_q10_ua ic2_lowdc_shift_pct power_lowdc_mw power_q10_mw
.endc
.end
