Etavolt noise figure

.include fixture.sp

* supplies, L_C1 on a pin of its own
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* source held at 290 K, load noiseless
* ngspice 45 adds TNOM (27 C) to a resistor's own temp in .noise, so temp=16.85 gave
* 317 K at every corner. The value below gives 290 K whatever the corner's temperature.
vsrc emf 0 dc 0 ac 1
rsrc emf pin 50 temp=-10.15
rload pout 0 50 noisy=0

.control
.include start_supplies.sp
.include trim_search.sp

* noise at 28 GHz at the code found
noise v(pout) vsrc lin 1 28e9 28e9
set wr_vecnames
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc
.end
