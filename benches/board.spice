* Aucab bench board: the networks, the pins' drivers and the package around the part (aucab_routed,
* from routed.spice or, for the macro's own extraction, macro_routed.spice).
* Each deck adds its own supplies (Vdd on vdd, Vfeed on feed), the RF source at src (50 ohm) and
* the load at load, and sets .param code (0..15).
.include match_in.spice
.include match_out.spice
* code bits, t0 the least significant
.param b0='code - 2*floor(code/2)' b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)' b3='floor(code/8) - 2*floor(code/16)'
* en: high unless a deck sets, after this file, en_fall and en_rise (en falls at en_fall and rises
* again at en_rise, each a 1 ns edge) or en_start=0 (en low from the start, as for an .sp run)
.param en_start=1 en_fall=1 en_rise=2
Ven_level en_level 0 PWL(0 {en_start} {en_fall} {en_start} {en_fall + 1n} 0 {en_rise} 0 {en_rise + 1n} 1)
* IREF: 10 uA from the bench into the iref pin. With host_iref=1 it follows en as a host's bias
* block would bring it: off while en is low, ramping up over iref_ramp from en's rise.
.param host_iref=0 iref_ramp=1u
Viref_level iref_level 0 PWL(0 {en_start} {en_fall} {en_start} {en_fall + 1n} 0 {en_rise} 0 {en_rise + iref_ramp} 1)
Biref vdd iref I='10u * (1 - host_iref + host_iref * v(iref_level))'
* code pins: static levels that follow the supply, each through 1 kohm and a 1 pF line
Bt0 t0s 0 V='v(vdd) * b0'
Bt1 t1s 0 V='v(vdd) * b1'
Bt2 t2s 0 V='v(vdd) * b2'
Bt3 t3s 0 V='v(vdd) * b3'
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Ct0 t0 0 1p
Ct1 t1 0 1p
Ct2 t2 0 1p
Ct3 t3 0 1p
* the enable pin: a level that follows the supply, through 1 kohm and a 1 pF line like the code pins
Ben ens 0 V='v(vdd) * v(en_level)'
Ren ens en 1k
Cen en 0 1p
* the input network from the 50 ohm source node src to the pin
xmin src rfin 0 match_in
* The package, none unless a deck sets it after this file. The macro's vss goes down to the board's
* ground, where the networks' shunt parts, the source, the load and the pins' drivers return, through
* pkg_lvss and pkg_rvss (0.2 nH and 0.05 ohm: several down-bonds in parallel). vdd comes in through
* one bond, pkg_lvdd and pkg_rvdd (1 nH and 0.1 ohm, about 1 mm of wire), from a board supply held
* at AC ground by its decoupling beside the package, so the deck's ideal Vdd stands there. The drain
* feed reaches rfout through the off-chip choke, and the RF pins' bonds belong to the networks'
* series and shunt inductors. Each resistance is a 0 V ammeter's current times the resistance, so
* that 0 is an exact short.
.param pkg_lvss=0 pkg_rvss=0 pkg_lvdd=0 pkg_rvdd=0
Vvdd_pin vdd vdd_bond 0
Hvdd_bond vdd_bond vdd_l Vvdd_pin {pkg_rvdd}
Lvdd_bond vdd_l vdd_pin {pkg_lvdd}
Vvss_pin vss_pin vss_l 0
Lvss_bond vss_l vss_r {pkg_lvss}
Hvss_bond vss_r 0 Vvss_pin {pkg_rvss}

* the part; the off bench reads the vdd pin's own current at Vvdd_pin
xdut rfin rfout vdd_pin vss_pin iref t0 t1 t2 t3 en aucab_routed
* a 0 V ammeter between the drain pin and the output network, for the network's efficiency
Vsense rfout drain_net 0
xmout drain_net feed load 0 match_out
