* Aucab macro: 2.45 GHz single-ended PA, pins rfin rfout vdd vss iref t0 t1 t2 t3 en.
* Hand-written level above the drawn core (aucab_core.spice) and the two leaves outside it.
*   rfin   RF input, DC-blocked inside
*   rfout  cascode drain; the drain-feed supply reaches it through match_out's choke
*   iref   10 uA from the bench, into an nMOS diode in trim_ladder
*   t0..t3 static trim code, 0 or vdd, t0 the least significant bit
*   en     static enable, 0 or vdd: high is on, low turns the macro off to leakage
* One ground, vss, taps the substrate. Only the kit's devices and the project's cells: the route from
* the divider to vcas is the benches' (benches/routed.spice).
.include aucab_core.spice
.subckt aucab rfin rfout vdd vss iref t0 t1 t2 t3 en
* drawn core: gain stage, adaptive bias, replica mirror
xcore rfin rfout vcas ibias en vdd vss aucab_core
* trimmed reference: ibias = IREF x k(code), cut while en is low
xtrim iref t0 t1 t2 t3 en ibias vdd vss trim_ladder
* cascode gate divider; its header opens while en is low, and vcas falls to vss
xdiv en vdd vcas vss cascode_divider
.ends aucab
