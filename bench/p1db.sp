Etavolt input compression

.include fixture.sp

* start the operating point near the bias point
* From the all-zero guess the HBT self-heating goes to NaN at some corners and sizes
* (slow_hot, fast_hot_lv), the first op fails and the run is voided. The nodesets are
* released after the first iteration, so they do not move the result. They name no
* node inside lna_core, whose names change when the extracted core replaces it.
.nodeset v(xdut.pbias)={vdd-0.39} v(xdut.xbias.base)=0.7 v(xdut.iref_cb)=0.84
+ v(xdut.iref_ef)={vdd-0.13}

* supplies, L_C1 on a pin of its own
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* 50 ohm source, level set by the sweep
vsrc emf 0 dc 0 sin(0 6.325m 28e9 0.2n)
rsrc emf pin 50
rload pout 0 50

.control
.include trim_search.sp

* step the available power from -40 to -4 dBm
set wr_vecnames
set wr_singlescale
save emf pout
setplot const
let level_dbm = -40
let amplitude = 0
while const.level_dbm < -3.5
  let const.amplitude = sqrt(8*50*1e-3*10^(const.level_dbm/10))
  alter @vsrc[sin] = [ 0 $&const.amplitude 28e9 0.2n ]
  tran 1p 1.2n 0 1p
  linearize emf pout
  wrdata tone_{$&const.level_dbm}.txt emf pout
  let const.level_dbm = const.level_dbm + 3
end
.endc
.end
