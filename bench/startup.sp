Etavolt start-up

.include fixture.sp

* both supplies ramp from 0 in 10 us through 1 ohm
vdd vdd_pin 0 pwl(0 0 10u {vdd})
rvdd vdd_pin vdd 1
vcc vcc_pin 0 pwl(0 0 10u {vcc})
rvcc vcc_pin vcc 1

* ports terminated
rsrc pin 0 50
rload pout 0 50

.control
save vdd vcc#branch
tran 5n 15u 0 5n
let ic1 = -vcc#branch
set wr_vecnames
set wr_singlescale
wrdata startup.txt vdd ic1
.endc
.end
