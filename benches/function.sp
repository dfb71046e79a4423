* Aucab function: the trimmed part at code {code}, RF off, then +3 dBm available at 2.45 GHz
.include fixture.spice
.param code=8 f0=2.45g pin_dbm=3
* RF off until ton, then the envelope ramps up in tedge; each window is 20 ns = 49 whole periods. The RF-on
* window starts 380 ns after ton: the gate's mean settles with a time constant of about 65 ns (ss_hot)
.param ton=100n tedge=10n toff_from=80n ton_from=480n tstop=500n
.param vemf='sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))'
Vdd vdd 0 {vdd}
Vfeed feed 0 {vdd}
Brf rfsrc 0 V='vemf * min(1, max(0, (time - ton) / tedge)) * sin(2 * pi * f0 * (time - ton))'
Rsrc rfsrc src 50
Rload load 0 50
* reltol as in the large deck, for the CG gate's displacement current (doc/failures.md, 60)
.option reltol=1e-4
.tran 2p {tstop} 0 4p
.control
run
set filetype=binary
write function.raw time v(load) v(xdut.xcore.g)
.endc
