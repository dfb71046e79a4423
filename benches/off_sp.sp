* Aucab off_sp: S-parameters at 2.45 GHz of the trimmed part at code {code} with en low, networks in place
.include fixture.spice
.param code=8 en_start=0
Vdd vdd 0 {vdd}
Vfeed feed 0 {vdd}
Vp1 src 0 dc 0 ac 1 portnum 1 z0 50
Vp2 load 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 1 2.45g 2.45g
let s21_off_db = db(s_2_1)
let s11_off_db = db(s_1_1)
let s22_off_db = db(s_2_2)
print s21_off_db s11_off_db s22_off_db
.endc
