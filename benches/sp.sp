* Aucab sp: S-parameters of the trimmed part at code {code} with its networks, 0.5 to 20 GHz, RF off
.include fixture.spice
.param code=8
Vdd vdd 0 {vdd}
Vfeed feed 0 {vdd}
Vp1 src 0 dc 0 ac 1 portnum 1 z0 50
Vp2 load 0 dc 0 ac 0 portnum 2 z0 50
.control
* gain at 2.45 GHz, then Rollett's K and |delta| over 0.5 to 10 GHz in 50 MHz steps
sp lin 1 2.45g 2.45g
let gain_db = db(s_2_1)
print gain_db
sp lin 191 0.5g 10g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
print k_min delta_max
* R20: K on to 20 GHz, where the cascode's gate and its route to the divider could ring
sp lin 391 0.5g 20g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
let k_min_20g = vecmin(k)
let delta_max_20g = vecmax(mag(delta))
let s22_max_20g = vecmax(mag(s_2_2))
print k_min_20g delta_max_20g s22_max_20g
set filetype=binary
write sp.raw s_1_1 s_1_2 s_2_1 s_2_2
* R25: gain and K to 20 GHz on the package, vss on 0.2 nH and 0.05 ohm, vdd on 1 nH and 0.1 ohm
alterparam pkg_lvss=0.2n
alterparam pkg_rvss=0.05
alterparam pkg_lvdd=1n
alterparam pkg_rvdd=0.1
reset
sp lin 1 2.45g 2.45g
let gain_package_db = db(s_2_1)
print gain_package_db
sp lin 391 0.5g 20g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
let k_min_package = vecmin(k)
print k_min_package
alterparam pkg_lvss=0
alterparam pkg_rvss=0
alterparam pkg_lvdd=0
alterparam pkg_rvdd=0
* R12: the same at code 1111, a proxy for the bias that drive raises
alterparam code=15
reset
sp lin 191 0.5g 10g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
let k_min_1111 = vecmin(k)
let delta_max_1111 = vecmax(mag(delta))
print k_min_1111 delta_max_1111
.endc
