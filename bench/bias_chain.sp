Bias chain bench

.param b3=1 b2=0 b1=0 b0=0
.param flat=0 hold=0

* ramp the supply for the start-up run
vsupply supply 0 dc {vdd} pwl(0 {flat*vdd} 10u {vdd})
rsupply supply vdd 1
vcore vdd vdd_core 0
vdac vdd vdd_dac 0

* Hold pbias at vdd for the first microsecond of the release run, so the core
* starts from the zero-current state, which a supply ramp alone does not reach.
vhold hold 0 pwl(0 {hold} 1u {hold} 1.01u 0)
shold pbias vdd hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* place the blocks under test
xbias pbias vdd_core 0 bias_ptat
xdac pbias trim3 trim2 trim1 trim0 iref_cb iref_ef vdd_dac 0 trim_dac

* drive the trim pins through the pin source resistance
etrim3 pin3 0 vdd 0 {b3}
etrim2 pin2 0 vdd 0 {b2}
etrim1 pin1 0 vdd 0 {b1}
etrim0 pin0 0 vdd 0 {b0}
rtrim3 pin3 trim3 1k
rtrim2 pin2 trim2 1k
rtrim1 pin1 trim1 1k
rtrim0 pin0 trim0 1k

* load both DAC outputs with the RF stages and the benches' inductors
* The inductors carry ind_q10's DC resistance, as in every RF bench, so the follower's
* emitter and the iref_ef cells' drain sit where the RF benches put them.
.include models/ind_q10.sp
vcb iref_cb load_cb 0
vef iref_ef load_ef 0
xlna rfin emit1 efoot tank emit efoot2 rfout load_cb load_ef vdd 0 lna_core
xle1 emit1 efoot ind_q10 l=0.5n
xlc1 vdd tank ind_q10 l=0.4145n
xle2 emit efoot2 ind_q10 l=0.2n
rrfin rfin 0 50
rrfout rfout 0 50

* read saturation voltages and the start-up draw on bench replicas
* The extracted blocks number their devices, so no device of theirs can be probed by name.
* Each replica is one unit of its cell, at its cell's gate and drain voltages from its own
* supply, so its vdss is the cell's and its current reaches no measured branch.
vreplica vdd vdd_replica 0
xreplica_core replica_base pbias vdd_replica vdd_replica sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
ereplica_core replica_base 0 xbias.base 0 1
xreplica_cb replica_cb pbias vdd_replica vdd_replica sg13_lv_pmos w=14.82u l=1u ng=4 as=3.78p ad=2.52p ps=9.45u pd=1.36u
ereplica_cb replica_cb 0 iref_cb 0 1
xreplica_ef replica_ef pbias vdd_replica vdd_replica sg13_lv_pmos w=43.15u l=1u ng=12 as=8.56p ad=7.34p ps=11.95u pd=4.08u
ereplica_ef replica_ef 0 iref_ef 0 1
xreplica_pulldown replica_sense vdd 0 0 sg13_lv_nmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
ereplica_sense replica_sense 0 xbias.sense 0 1

* set the solver
* Keep the options on the netlist, because reset drops those set in .control. The operating
* point fails at one corner or another without both the larger gmin (1e-9 S per junction) and
* the 1 Tohm shunt from every node, since the follower's reference starves the iref_ef cells.
.option reltol=1e-4 method=gear gmin=1e-9 rshunt=1e12

* start the operating point near the bias point, as the RF benches do
* Without it the operating point fails at the slow-HBT, fast-passive, hot crossing. The
* nodesets are released after the first iteration, so they do not move the result.
.nodeset v(pbias)={vdd-0.39} v(xbias.base)=0.7 v(iref_cb)=0.84 v(iref_ef)={vdd-0.13}

.control

* solve the operating point at code 1000
op
let core_draw_ua = 1e6*i(vcore)
let icore_ua = 1e6*(i(vcore) + i(vdac) - i(vcb) - i(vef))
let iref_cb_ua = 1e6*i(vcb)
let iref_ef_ua = 1e6*i(vef)
let ic2_ua = 1e6*l.xle2.l1#branch
let istart_ua = 1e6*@n.xreplica_pulldown.nsg13_lv_nmos[ids]
let vbe_core = v(xbias.base)
let vds_core = v(vdd) - v(xbias.base)
let vsg_pbias = v(vdd) - v(pbias)
let vbc_q2 = v(xbias.base) - v(pbias)
let vds_cb = v(vdd) - v(iref_cb)
let vds_ef = v(vdd) - v(iref_ef)
let vdsat_core = @n.xreplica_core.nsg13_lv_pmos[vdss]
let vdsat_cb = @n.xreplica_cb.nsg13_lv_pmos[vdss]
let vdsat_ef = @n.xreplica_ef.nsg13_lv_pmos[vdss]
let margin_core = vds_core - vdsat_core
let margin_cb = vds_cb - vdsat_cb
let margin_ef_mid = vds_ef - vdsat_ef
print core_draw_ua icore_ua iref_cb_ua iref_ef_ua ic2_ua istart_ua
print vbe_core vds_core vsg_pbias vbc_q2
print vds_cb vdsat_cb margin_cb vds_ef vdsat_ef margin_ef_mid vdsat_core margin_core
set iref_cb_op = $&iref_cb_ua
set icore_op = $&icore_ua

* fail the run on an operating point in the core's zero state
* A failed operating point falls back to a transient op, which can leave the core off.
if core_draw_ua < 20
  echo Error: the core draws $&core_draw_ua uA at code 1000, its zero state
end

* step to code 0000
alterparam b3=0
reset
op
let iref_cb_lo_ua = 1e6*i(vcb)
let iref_ef_lo_ua = 1e6*i(vef)
print iref_cb_lo_ua iref_ef_lo_ua

* step to code 1111
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let iref_cb_hi_ua = 1e6*i(vcb)
let iref_ef_hi_ua = 1e6*i(vef)
let ic2_hi_ua = 1e6*l.xle2.l1#branch
let vds_cb_hi = v(vdd) - v(iref_cb)
let vds_ef_hi = v(vdd) - v(iref_ef)
let margin_cb_hi = vds_cb_hi - @n.xreplica_cb.nsg13_lv_pmos[vdss]
let margin_ef_hi = vds_ef_hi - @n.xreplica_ef.nsg13_lv_pmos[vdss]
print iref_cb_hi_ua iref_ef_hi_ua ic2_hi_ua vds_cb_hi margin_cb_hi vds_ef_hi margin_ef_hi

* ramp the supply at code 1000
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
tran 10n 20u
let icore_wave = i(vcore) + i(vdac) - i(vcb) - i(vef)
meas tran iref_cb_end find i(vcb) at=20u
meas tran iref_ef_end find i(vef) at=20u
meas tran icore_end find icore_wave at=20u
let rise_level = 0.9*iref_cb_end
let settle_level = 0.98*iref_cb_end
meas tran t_rise when i(vcb)=rise_level rise=1
meas tran t_settle when i(vcb)=settle_level rise=last

* report the start-up run
let iref_cb_tran_ua = 1e6*iref_cb_end
let iref_ef_tran_ua = 1e6*iref_ef_end
let icore_tran_ua = 1e6*icore_end
let t90_us = 1e6*t_rise
let t98_us = 1e6*t_settle
let tran_err_pct = 100*(iref_cb_tran_ua/$iref_cb_op - 1)
let icore_tran_err_pct = 100*(icore_tran_ua/$icore_op - 1)
print iref_cb_tran_ua iref_ef_tran_ua icore_tran_ua t90_us t98_us tran_err_pct icore_tran_err_pct

* release the core from the zero-current state
alterparam flat=1
alterparam hold=1
reset
tran 2n 6u
meas tran iref_cb_held find i(vcb) at=0.99u
meas tran iref_cb_release find i(vcb) at=6u
let release_level = 0.9*iref_cb_release
meas tran t_release when i(vcb)=release_level rise=1 from=1.01u
let iref_cb_held_ua = 1e6*iref_cb_held
let iref_cb_release_ua = 1e6*iref_cb_release
let release_us = 1e6*(t_release - 1.01u)
let release_err_pct = 100*(iref_cb_release_ua/$iref_cb_op - 1)
print iref_cb_held_ua iref_cb_release_ua release_us release_err_pct
.endc
.end
