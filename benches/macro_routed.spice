* Aucab as the macro benches run it: the drawn macro's own extraction (aucab, which signoff supplies)
* with the resistance of the top-level routes that carry the drain or ground current, which a
* capacitance-only extraction gives none of (review R28; doc/layout.md has the squares).
.subckt aucab_routed rfin rfout vdd vss iref t0 t1 t2 t3 en
xmacro rfin rfout vdd vss_pins iref t0 t1 t2 t3 en aucab
* vss: the three pins' met3 stubs in parallel, each 3.0 um long and 15 um wide (0.2 squares at
* 0.047 ohm), up to pa_stage's RF ground strap
Rvss_route vss_pins vss 3.1m
.ends aucab_routed
