* pa_stage with cascode_divider and the networks: S-parameters 0.5 to 10 GHz (50 ohm ports), |S21|
* at 2.45 GHz, least Rollett K and greatest |delta| over the band. The gate is biased from an ideal
* source through 4 kohm (the adaptive bias's Rg) at vg; set vg to the corner's 4 mA idle voltage
* from pa_idle.sp. Run from benches/blocks as pa_idle.sp says.
.include ../../build/blocks/pa_header.spice
.include ../../build/blocks/pa_cells.spice
.include ../match_in.spice
.include ../match_out.spice
.param vg=0.797
Vfeed feed 0 {vdd}
Vdd vdd 0 {vdd}
Xdiv vdd vdd vcas 0 cascode_divider
Vb vb 0 {vg}
Rb vb g 4k
V1 src 0 dc 0 ac 1 portnum 1 z0 50
V2 load 0 dc 0 ac 1 portnum 2 z0 50
Xin src rfin 0 match_in
Xpa rfin g d vcas 0 pa_stage
Xout d feed load 0 match_out
.control
sp lin 191 0.5e9 10e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2*mag(s_1_2*s_2_1))
let gain_db = db(s_2_1[39])
let s11_db = db(s_1_1[39])
let s22_db = db(s_2_2[39])
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
let f_chk = frequency[39]
print f_chk gain_db s11_db s22_db k_min delta_max
.endc
.end
