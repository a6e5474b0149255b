* LNA core

.subckt lna_core rfin emit1 efoot tank emit efoot2 rfout iref_cb iref_ef vdd vss
xcb rfin emit1 efoot tank iref_cb vss cb_stage
xef tank emit efoot2 rfout iref_ef vdd vss ef_stage
.ends lna_core
