Etavolt supply step

.include fixture.sp

* ramp VDD up, then step it by 0.12 V in 1 ns, inside the supply range, and back
* VDD feeds the core and the DAC, so IC1 follows the bias alone. VCC holds, to keep the
* tank's charging current out of IC1.
.param step = {vdd < 1.25 ? 0.12 : -0.12}
vdd vdd_pin 0 pwl(0 0 10u {vdd} 15u {vdd} 15.001u {vdd + step} 20u {vdd + step} 20.001u {vdd})
rvdd vdd_pin vdd 1
vcc vcc 0 {vcc}

* ports terminated
rsrc pin 0 50
rload pout 0 50

.control
save vdd vcc#branch
tran 1n 25u 0 2n
let ic1 = -vcc#branch
set wr_vecnames
set wr_singlescale
wrdata supply_step.txt vdd ic1
.endc
.end
