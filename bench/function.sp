Etavolt 28 GHz function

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

* -40 dBm available from 50 ohm after 20 ns of stationary bias
vsrc emf 0 dc 0 sin(0 6.325m 28e9 20n)
rsrc emf pin 50
rload pout 0 50

.control
.include trim_search.sp

* run the tone at the code found
save emf pout vcc#branch
tran 1p 21n 0 1p

* check that the bias stood still before the tone
let ic1 = -vcc#branch
meas tran ic1_mid avg ic1 from=9n to=10n
meas tran ic1_end avg ic1 from=19n to=20n
let bias_drift_pct = 100*abs(ic1_end/ic1_mid - 1)
echo "bias_drift_pct = $&bias_drift_pct"
set wr_vecnames
set wr_singlescale
linearize emf pout
wrdata tone.txt emf pout
.endc
.end
