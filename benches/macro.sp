* Aucab macro: S-parameters of the drawn macro's own extraction between its networks, code 1000, on the package
.include macro_fixture.spice
.param code=8
* vss on 0.2 nH and 0.05 ohm, vdd on 1 nH and 0.1 ohm, as the sp bench's package pass
.param pkg_lvss=0.2n pkg_rvss=0.05 pkg_lvdd=1n pkg_rvdd=0.1
Vdd vdd 0 {vdd}
Vfeed feed 0 {vdd}
Vp1 src 0 dc 0 ac 1 portnum 1 z0 50
Vp2 load 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 1 2.45g 2.45g
let gain_db = db(s_2_1)
print gain_db
sp lin 391 0.5g 20g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
let k_min = vecmin(k)
print k_min
.endc
.end
