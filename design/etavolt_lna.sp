* Etavolt LNA top level

.subckt etavolt_lna rfin emit1 efoot tank emit efoot2 rfout trim3 trim2 trim1 trim0 vdd vss
xbias pbias vdd vss bias_ptat
xdac pbias trim3 trim2 trim1 trim0 iref_cb iref_ef vdd vss trim_dac
xcore rfin emit1 efoot tank emit efoot2 rfout iref_cb iref_ef vdd vss lna_core

* routes between the bias blocks and the core
cw_pbias pbias vss 10f  $ estimated wire load
cw_iref_cb iref_cb vss 20f  $ estimated wire load
cw_iref_ef iref_ef vss 20f  $ estimated wire load
.ends etavolt_lna
