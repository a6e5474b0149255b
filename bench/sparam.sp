Etavolt S-parameters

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

* 50 ohm ports outside the bumps
vport1 pin 0 dc 0 ac 1 portnum 1 z0 50
vport2 pout 0 dc 0 ac 0 portnum 2 z0 50

.control
.include trim_search.sp

* run the sweep at the code found, 50 MHz steps
sp lin 1181 1e9 60e9
* wrs2p needs the reference resistance as a vector, which the sp analysis leaves out
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
