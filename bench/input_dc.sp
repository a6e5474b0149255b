Etavolt IC1 against the input's DC path

.include fixture.sp

* supplies, L_C1 on a pin of its own
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* input termination, changed below
rsrc pin 0 50
rload pout 0 50

* start the operating points near the bias point
* From zero the first one diverges at slow_hot. The nodesets are released after the first
* iteration, so they do not move the result.
.nodeset v(xdut.pbias)={vdd-0.39} v(xdut.xbias.base)=0.7 v(xdut.iref_cb)=0.84 v(xdut.iref_ef)={vdd-0.13}

.control
setplot const
let ic1_50 = 0
let ic1_open = 0
let ic1_grounded = 0

* IC1 from a 50 ohm source, an open contact and a grounded balun
op
let const.ic1_50 = -i(vcc)
alter rsrc resistance = 1e12
op
let const.ic1_open = -i(vcc)
alter rsrc resistance = 1e-3
op
let const.ic1_grounded = -i(vcc)

let ic1_ua = const.ic1_50*1e6
let shift_open = abs(const.ic1_open/const.ic1_50 - 1)
let shift_grounded = abs(const.ic1_grounded/const.ic1_50 - 1)
let worst = shift_open
if shift_grounded > shift_open
  let worst = shift_grounded
end
let ic1_source_shift_pct = 100*worst
echo "ic1_ua = $&ic1_ua"
echo "ic1_source_shift_pct = $&ic1_source_shift_pct"
.endc
.end
