* Aucab drive: the trimmed part at code {code}, a short CW staircase at 2.45 GHz around the 12 dBm point
* Steps (dBm): -6 to +3 available, 1 dB apart, 80 ns each as in large.sp (10 ns edge, 50 ns to settle,
* a 20 ns window of 49 whole periods). The sp bench reads the CS gate's mean at the 12 dBm point from it,
* then forces the adaptive bias's drive current until the gate's DC, RF off, sits there, and holds K
* and |delta| at that bias (benches/trimmed.py, post_sp).
.include fixture.spice
.param code=8 f0=2.45g tstop=850n
.param tfirst=50n tstep=80n twin=60n
.func emf(p) {sqrt(8 * 50 * 1e-3 * pwr(10, p / 10))}
Vdd vdd 0 {vdd}
Vfeed feed 0 {vdd}
Venv env 0 PWL(
+ 0 0 50n 0 60n {emf(-6)} 130n {emf(-6)} 140n {emf(-5)} 210n {emf(-5)} 220n {emf(-4)}
+ 290n {emf(-4)} 300n {emf(-3)} 370n {emf(-3)} 380n {emf(-2)} 450n {emf(-2)} 460n {emf(-1)}
+ 530n {emf(-1)} 540n {emf(0)} 610n {emf(0)} 620n {emf(1)} 690n {emf(1)} 700n {emf(2)}
+ 770n {emf(2)} 780n {emf(3)} 850n {emf(3)} )
Brf rfsrc 0 V='v(env) * sin(2 * pi * f0 * time)'
Rsrc rfsrc src 50
Rload load 0 50
* reltol as in the large deck, for the CG gate's displacement current (doc/failures.md, 60)
.option reltol=1e-4
.tran 2p {tstop} 0 4p
.control
run
set filetype=binary
write drive.raw time v(env) v(load) v(xdut.xcore.g)
.endc
