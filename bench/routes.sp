* Etavolt top-level route loads

* Capacitance of the top level's own routes, from its extraction, for benches that simulate the
* top level as its schematic. A configuration that extracts the whole macro sets route_loads=0,
* since its extraction holds these routes already.
.param route_loads=1

.subckt etavolt_routes pbias iref_cb iref_ef vss
cw_pbias pbias vss 10f
cw_iref_cb iref_cb vss 20f
cw_iref_ef iref_ef vss 20f
.ends etavolt_routes
