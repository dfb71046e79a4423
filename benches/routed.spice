* Aucab as the benches run it: the macro's three instances with what its extraction lacks between them.
* The product's netlists hold only the kit's devices and the project's cells, so that LVS can compare
* the drawn macro with netlists/aucab.spice; the route and its wire load live here (review R26).
.include ../netlists/aucab.spice
.subckt aucab_routed rfin rfout vdd vss iref t0 t1 t2 t3 en
xcore rfin rfout vcas ibias en vdd vss aucab_core
xtrim iref t0 t1 t2 t3 en ibias vdd vss trim_ladder
xdiv en vdd vdiv vss cascode_divider

* divider to pa_stage's vcas pin: not drawn yet, about 0.5 mm of line, and Magic extracts no inductance
Lvcas vdiv vcas 0.5n
Cw_vcas vdiv vss 50f
.ends aucab_routed
