* Etavolt LNA top level

.subckt etavolt_lna rfin emit1 efoot tank emit efoot2 rfout trim3 trim2 trim1 trim0 vdd vss
xbias pbias vdd vss bias_ptat
xdac pbias trim3 trim2 trim1 trim0 iref_cb iref_ef vdd vss trim_dac
xcore rfin emit1 efoot tank emit efoot2 rfout iref_cb iref_ef vdd vss lna_core
.ends etavolt_lna
