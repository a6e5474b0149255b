Etavolt 28 GHz function

.include fixture.sp

* supplies, L_C1 on a pin of its own
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* -40 dBm available from 50 ohm, 56 cycles from 20 ns
* The second source starts in antiphase a whole number of cycles later and ends the tone.
vsrc emf burst dc 0 sin(0 6.325m 28e9 20n)
vstop burst 0 dc 0 sin(0 -6.325m 28e9 22n)
rsrc emf pin 50
rload pout 0 50

.control
.include start_supplies.sp
.include trim_search.sp

* run the tone at the code found
* Trapezoidal steps again, because gear would damp the tone.
option method=trap
save emf pout vcc#branch
tran 1p 25n 0 1p

* compare the bias before the tone with the bias after it has ended
let ic1 = -vcc#branch
meas tran ic1_before avg ic1 from=19n to=20n
meas tran ic1_after avg ic1 from=24n to=25n
let bias_drift_pct = 100*abs(ic1_after/ic1_before - 1)
echo "bias_drift_pct = $&bias_drift_pct"
set wr_vecnames
set wr_singlescale
linearize emf pout
wrdata tone.txt emf pout
.endc
.end
