* Aucab core: |S21| at 2.45 GHz of the drawn leaves between match_in and match_out, code 1000, RF off
.include fixture.spice
.param code=8
Vdd vdd 0 {vdd}
Vfeed feed 0 {vdd}
Vp1 src 0 dc 0 ac 1 portnum 1 z0 50
Vp2 load 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 1 2.45g 2.45g
let gain_db = db(s_2_1)
print gain_db
.endc
.end
