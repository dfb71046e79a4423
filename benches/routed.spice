* Aucab as the benches run it: the macro's three instances with what its extraction lacks between them.
* The product's netlists hold only the kit's devices and the project's cells, so that LVS can compare
* the drawn macro with netlists/aucab.spice; the route and its wire load live here (review R26).
.include ../netlists/aucab.spice
.subckt aucab_routed rfin rfout vdd vss iref t0 t1 t2 t3 en
xcore rfin rfout vcas ibias en vdd vss aucab_core
xtrim iref t0 t1 t2 t3 en ibias vdd vss trim_ladder
xdiv en vdd vdiv vss cascode_divider

* The divider's route to pa_stage's vcas pin as the macro draws it (doc/layout.md): about 250 um of met3,
* met4 and met2, 0.25 nH of partial self-inductance by hand, and 48 fF in the macro's extraction
* that the leaves' extractions lack. Magic extracts no inductance.
Lvcas vdiv vcas 0.25n
Cw_vcas vdiv vss 48f
.ends aucab_routed
