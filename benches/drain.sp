* Aucab drain: the admittance at the cascode drain at 2.45 GHz, code 1000, RF off, input through match_in
* The drain is fed through an ideal 1 H choke and driven by 1 V AC through 1 F, in place of match_out,
* so the current is the drain's own admittance; match_out's choke must resonate its susceptance.
.include routed.spice
.include match_in.spice
.param code=8
.param b0='code - 2*floor(code/2)' b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)' b3='floor(code/8) - 2*floor(code/16)'
Vdd vdd 0 {vdd}
Vfeed feed 0 {vdd}
Iref vdd iref 10u
Vt0 t0 0 {vdd * b0}
Vt1 t1 0 {vdd * b1}
Vt2 t2 0 {vdd * b2}
Vt3 t3 0 {vdd * b3}
* en high: a level at vdd through the pin's 1 kohm and 1 pF
Ven ens 0 {vdd}
Ren ens en 1k
Cen en 0 1p
Rsrc src 0 50
xmin src rfin 0 match_in
xdut rfin rfout vdd 0 iref t0 t1 t2 t3 en aucab_routed
Lchoke feed rfout 1
Ctest rfout test 1
Vtest test 0 dc 0 ac 1
.control
ac lin 1 2.45g 2.45g
let y = -i(vtest)
let drain_cap_pf = 1e12 * imag(y) / (2 * pi * 2.45e9)
let drain_g_ms = 1e3 * real(y)
print drain_cap_pf drain_g_ms
.endc
.end
