* Etavolt top-level route loads

* Capacitance of the top level's own routes for benches that simulate the top level as its
* schematic, from make route-loads (the macro's extraction less each block's own on the same net).
* A configuration that extracts the whole macro sets route_loads=0, since its extraction holds
* these routes already.
.param route_loads=1

.subckt etavolt_routes pbias iref_cb iref_ef vss
cw_pbias pbias vss 4.7f
cw_iref_cb iref_cb vss 10.7f
cw_iref_ef iref_ef vss 22.0f
.ends etavolt_routes
