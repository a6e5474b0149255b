Etavolt S-parameters

.include fixture.sp

* supplies, L_C1 on a pin of its own
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* 50 ohm ports outside the bumps
vport1 pin 0 dc 0 ac 1 portnum 1 z0 50
vport2 pout 0 dc 0 ac 0 portnum 2 z0 50

.control
.include start_supplies.sp
.include trim_search.sp

* run the sweep at the code found, 50 MHz steps
sp lin 1181 1e9 60e9
* wrs2p needs the reference resistance as a vector, which the sp analysis leaves out
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
