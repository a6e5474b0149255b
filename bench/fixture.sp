* Etavolt bench fixture

.include ../design/lna_core.sp
.include ../design/etavolt_lna.sp
.include models/ind_q10.sp
.include models/pad_bump.sp

* trim pins from the tester, code 1000 until the search sets them
vtrim3 t3 0 {vdd}
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k

* device under test with its inductors and flip-chip ports
xdut rfin emit1 efoot tank emit efoot2 rfout trim3 trim2 trim1 trim0 vdd 0 etavolt_lna
xle1 emit1 efoot ind_q10 l=0.5n
xlc1 vcc tank ind_q10 l=0.4145n
xle2 emit efoot2 ind_q10 l=0.9n
xpad_in rfin pin pad_bump
xpad_out rfout pout pad_bump

* corner temperature, read back by the trim search
btemp tsense 0 v=temper
rtemp tsense 0 1meg
