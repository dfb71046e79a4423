* Aucab macro: 2.45 GHz single-ended PA, pins rfin rfout vdd vss iref t0 t1 t2 t3 en.
* Hand-written level above the drawn core (aucab_core.spice) and the two leaves outside it.
*   rfin   RF input, DC-blocked inside
*   rfout  cascode drain; the drain-feed supply reaches it through match_out's choke
*   iref   10 uA from the bench, into an nMOS diode in trim_ladder
*   t0..t3 static trim code, 0 or vdd, t0 the least significant bit
*   en     static enable, 0 or vdd: high is on, low turns the macro off to leakage
* One ground, vss, taps the substrate.
.include aucab_core.spice
.subckt aucab rfin rfout vdd vss iref t0 t1 t2 t3 en
* drawn core: gain stage, adaptive bias, replica mirror
xcore rfin rfout vcas ibias en vdd vss aucab_core
* trimmed reference: ibias = IREF x k(code), cut while en is low
xtrim iref t0 t1 t2 t3 en ibias vdd vss trim_ladder
* cascode gate divider; its header opens while en is low, and vcas falls to vss
xdiv en vdd vdiv vss cascode_divider
* route from the divider to the core's vcas pin: not drawn, and Magic extracts no inductance, so it is
* an estimate, 0.5 nH (about 0.5 mm of line); pa_stage's own Cvb and Rv keep K above 1 for 0 to 2 nH
Lvcas vdiv vcas 0.5n
.ends aucab
