* Aucab model: the compiled behavioural model at code {code}, a CW staircase at 2.45 GHz
* Steps: -20 to +10 dBm available in 0.5 dB steps, then one step at pcheck dBm. Each step is 10
* periods long and is read over its last 8; the model is memoryless, so nothing needs to settle.
.include aucab_model.spice
.param code=8 pcheck=0 f0=2.45g
.param nsteps=61 tstep={10 / f0} twin={2 / f0} tstop={(nsteps + 1) * tstep}
.param b0='code - 2*floor(code/2)' b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)' b3='floor(code/8) - 2*floor(code/16)'
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd * b0}
Vt1 t1 0 {vdd * b1}
Vt2 t2 0 {vdd * b2}
Vt3 t3 0 {vdd * b3}
Ven ens 0 {vdd}
Ren ens en 1k
Cen en 0 1p
Benv env 0 V='sqrt(8 * 50 * 1e-3 * pwr(10, (time < nsteps * tstep ? -20 + 0.5 * floor(time / tstep) : pcheck) / 10))'
Brf rfsrc 0 V='v(env) * sin(2 * pi * f0 * time)'
Rsrc rfsrc rfin 50
Namp rfin rfout vdd 0 t0 t1 t2 t3 en aucab_model
Rload rfout 0 50
.tran 2p {tstop} 0 4p
.control
run
set filetype=binary
write model.raw time v(env) v(rfout) i(vdd) v(vdd)
.endc
