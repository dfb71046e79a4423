* Aucab off: the trimmed part at code {code}: on, then en low (off current, then +3 dBm available), then en high again (wake)
* en falls at en_fall, 3 us after the 1 us supply ramp. The off current is read from toff_from to
* trf, a burst of +3 dBm available (10 ns edges, trf_hold at full level) gives the off-state stresses,
* and en rises at en_rise; the wake is read from there to tstop. The extractor (benches/trimmed.py,
* with aucab.bias) reads off.raw.
.include fixture.spice
.param code=8 f0=2.45g pin_dbm=3
.param ton_from=3u en_fall=4u toff_from=10u trf=14u trf_hold=800n en_rise=15.5u tstop=23.5u
.param vemf='sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))'
Vdd vdd 0 PWL(0 0 1u {vdd})
Vfeed feed 0 PWL(0 0 1u {vdd})
Venv env 0 PWL(0 0 {trf} 0 {trf + 10n} {vemf} {trf + 10n + trf_hold} {vemf} {trf + 20n + trf_hold} 0)
Brf rfsrc 0 V='v(env) * sin(2 * pi * f0 * time)'
Rsrc rfsrc src 50
Rload load 0 50
* Most of the record is quiet, so the step is left to ngspice's error control (20 ns at most): it
* takes 10 to 25 ps steps through the burst, where a peak read from the points is within 0.4 % of the
* waveform's. reltol as in the large deck, for the CG gate's displacement current.
.option reltol=1e-4
.tran 2p {tstop} 0 20n
.control
run
set filetype=binary
write off.raw time v(env) v(vss_pin) i(vvdd_pin) i(vfeed) v(en) v(xdut.vcas) v(xdut.xcore.g) v(xdut.xcore.vrep)
+ v(drain_net) v(xdut.xcore.xpa.cg) v(xdut.xcore.xpa.gi) v(xdut.xcore.xpa.x) v(xdut.xcore.xab.a) v(xdut.xcore.xab.d1) v(xdut.xcore.xab.s1)
.endc
