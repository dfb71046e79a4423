* Aucab large: the trimmed part at code {code}, a CW staircase at 2.45 GHz from -20 to +10 dBm available
* Steps (dBm): -20 -15 -10 -6 -4 -3 -2 -1 0 1 2 ... 10, 1 dB apart from -4 dBm on, around the 12 dBm point.
* Step k starts at 50 ns + k x 80 ns: 10 ns envelope edge, 50 ns to settle, then the measuring window of
* 20 ns (49 whole periods) at 50 ns + k x 80 ns + 60 ns. Two steps are held longer and read in their last
* 20 ns, so that their stresses are read after vcas's mean has settled: +3 dBm (the absolute-maximum
* input) by 240 ns and +10 dBm by 400 ns, which puts its window 450 ns after its edge, about six times
* vcas's time constant under drive at the slowest corner. Every later step starts that much later.
* The extractor (benches/trimmed.py, with aucab.rf) reads large.raw.
.include fixture.spice
.param code=8 f0=2.45g tstop=2210n
* the staircase's timing, read by the extractor: first step, step length, window offset in a step, and
* how much longer the +3 and +10 dBm steps are held
.param tfirst=50n tstep=80n twin=60n thold3=240n thold10=400n
.func emf(p) {sqrt(8 * 50 * 1e-3 * pwr(10, p / 10))}
Vdd vdd 0 {vdd}
Vfeed feed 0 {vdd}
* the source's EMF amplitude, step by step
Venv env 0 PWL(
+ 0 0 50n 0 60n {emf(-20)} 130n {emf(-20)} 140n {emf(-15)} 210n {emf(-15)} 220n {emf(-10)}
+ 290n {emf(-10)} 300n {emf(-6)} 370n {emf(-6)} 380n {emf(-4)} 450n {emf(-4)} 460n {emf(-3)}
+ 530n {emf(-3)} 540n {emf(-2)} 610n {emf(-2)} 620n {emf(-1)} 690n {emf(-1)} 700n {emf(0)}
+ 770n {emf(0)} 780n {emf(1)} 850n {emf(1)} 860n {emf(2)} 930n {emf(2)} 940n {emf(3)} 1250n {emf(3)}
+ 1260n {emf(4)} 1330n {emf(4)} 1340n {emf(5)} 1410n {emf(5)} 1420n {emf(6)} 1490n {emf(6)}
+ 1500n {emf(7)} 1570n {emf(7)} 1580n {emf(8)} 1650n {emf(8)} 1660n {emf(9)} 1730n {emf(9)}
+ 1740n {emf(10)} 2210n {emf(10)} )
Brf rfsrc 0 V='v(env) * sin(2 * pi * f0 * time)'
Rsrc rfsrc src 50
Rload load 0 50
* At the default reltol the CG gate's displacement current (30 to 40 mA peak at +10 dBm) leaves a
* residue of about 2 uA of false DC in it, which moves vcas; 1e-4 takes it under 0.2 uA for 2 % more time.
.option reltol=1e-4
.tran 2p {tstop} 0 4p
.control
run
set filetype=binary
write large.raw time v(env) v(load) v(drain_net) v(vss_pin) i(vsense) i(vdd) i(vfeed) v(vdd) v(feed)
+ v(t0s) v(t0) v(t1s) v(t1) v(t2s) v(t2) v(t3s) v(t3)
+ v(xdut.vcas) v(xdut.xcore.xpa.cg) v(xdut.xcore.g) v(xdut.xcore.xpa.gi) v(xdut.xcore.xpa.x) v(xdut.xcore.xab.a) v(xdut.xcore.xab.d1) v(xdut.xcore.xab.s1)
.endc
