* Aucab large: the trimmed part at code {code}, a CW staircase at 2.45 GHz from -20 to +10 dBm available
* Steps (dBm): -20 -15 -10 -6 -4 -3 -2 -1 0 1 2 ... 10, 1 dB apart from -4 dBm on, around the 12 dBm point.
* Step k starts at 50 ns + k x 80 ns: 10 ns envelope edge, 50 ns to settle, then the measuring window of
* 20 ns (49 whole periods) at 50 ns + k x 80 ns + 60 ns. The extractor (aucab.rf) reads large.raw.
.include fixture.spice
.param code=8 f0=2.45g tstop=1570n
* the staircase's timing, read by the extractor: first step, step length, window offset in a step
.param tfirst=50n tstep=80n twin=60n
.func emf(p) {sqrt(8 * 50 * 1e-3 * pwr(10, p / 10))}
Vdd vdd 0 {vdd}
Vfeed feed 0 {vdd}
* the source's EMF amplitude, step by step
Venv env 0 PWL(
+ 0 0 50n 0 60n {emf(-20)} 130n {emf(-20)} 140n {emf(-15)} 210n {emf(-15)} 220n {emf(-10)}
+ 290n {emf(-10)} 300n {emf(-6)} 370n {emf(-6)} 380n {emf(-4)} 450n {emf(-4)} 460n {emf(-3)}
+ 530n {emf(-3)} 540n {emf(-2)} 610n {emf(-2)} 620n {emf(-1)} 690n {emf(-1)} 700n {emf(0)}
+ 770n {emf(0)} 780n {emf(1)} 850n {emf(1)} 860n {emf(2)} 930n {emf(2)} 940n {emf(3)} 1010n {emf(3)}
+ 1020n {emf(4)} 1090n {emf(4)} 1100n {emf(5)} 1170n {emf(5)} 1180n {emf(6)} 1250n {emf(6)}
+ 1260n {emf(7)} 1330n {emf(7)} 1340n {emf(8)} 1410n {emf(8)} 1420n {emf(9)} 1490n {emf(9)}
+ 1500n {emf(10)} 1570n {emf(10)} )
Brf rfsrc 0 V='v(env) * sin(2 * pi * f0 * time)'
Rsrc rfsrc src 50
Rload load 0 50
.tran 2p {tstop} 0 4p
.control
run
set filetype=binary
write large.raw time v(env) v(load) v(drain_net) i(vsense) i(vdd) i(vfeed) v(vdd) v(feed)
+ v(t0s) v(t0) v(t1s) v(t1) v(t2s) v(t2) v(t3s) v(t3)
+ v(xdut.vcas) v(xdut.xcore.g) v(xdut.xcore.xpa.gi) v(xdut.xcore.xpa.x) v(xdut.xcore.xab.a) v(xdut.xcore.xab.d1) v(xdut.xcore.xab.s1)
.endc
