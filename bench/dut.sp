* Etavolt device under test with its bench parts

.include ../design/lna_core.sp
.include ../design/etavolt_lna.sp
.include models/ind_q10.sp
.include models/pad_bump.sp

* device under test with its inductors and flip-chip ports
xdut rfin emit1 efoot tank emit efoot2 rfout trim3 trim2 trim1 trim0 vdd 0 etavolt_lna
xle1 emit1 efoot ind_q10 l=0.5n
xlc1 vcc tank ind_q10 l=0.665n
xle2 emit efoot2 ind_q10 l=0.2n
xpad_in rfin pin pad_bump
xpad_out rfout pout pad_bump

* route loads of the top level between its blocks
.include routes.sp
.if (route_loads == 1)
xroutes xdut.pbias xdut.iref_cb xdut.iref_ef rfin emit1 efoot tank emit efoot2 rfout 0 etavolt_routes
.endif

* corner temperature, read back by the trim search
btemp tsense 0 v=temper
rtemp tsense 0 1meg
