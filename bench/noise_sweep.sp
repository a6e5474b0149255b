Etavolt noise figure across 20 to 40 GHz

.include fixture.sp

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* source held at 290 K as in the noise bench, load noiseless
vsrc emf 0 dc 0 ac 1
rsrc emf pin 50 temp=-10.15
rload pout 0 50 noisy=0

.control
.include start_supplies.sp
.include trim_search.sp

noise v(pout) vsrc lin 81 20e9 40e9
* the spectrum, not the integrated noise that the analysis leaves current
setplot previous
set wr_vecnames
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc
.end
