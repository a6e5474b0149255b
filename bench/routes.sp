* Etavolt top-level route loads

* Capacitance of the top level's own routes for benches that simulate the top level as its
* schematic, from make route-loads (the macro's extraction less each block's own on the same net).
* A configuration that extracts the whole macro sets route_loads=0, since its extraction holds
* these routes already.
.param route_loads=1

.subckt etavolt_routes pbias iref_cb iref_ef rfin emit1 efoot tank emit efoot2 rfout vss
* bias routes between the blocks
cw_pbias pbias vss 4.7f
cw_iref_cb iref_cb vss 10.7f
cw_iref_ef iref_ef vss 21.9f

* core pins carried to the bump landings and the inductor pins
cw_rfin rfin vss 6.4f
cw_emit1 emit1 vss 4.1f
cw_efoot efoot vss 2.9f
cw_tank tank vss 3.8f
cw_emit emit vss 0.4f
cw_efoot2 efoot2 vss 9.4f
cw_rfout rfout vss 5.7f
.ends etavolt_routes
