* Aucab wake_iref: the trimmed part at code {code}: on, then en low with IREF off, then en and IREF rising together, IREF ramping over 1 us
* As a host's bias block would bring the reference with the PA's enable. RF off. The extractor
* (benches/trimmed.py, with aucab.bias) reads wake_iref.raw.
.include fixture.spice
.param code=8 en_fall=4u en_rise=9u host_iref=1 iref_ramp=1u tstop=17u
Vdd vdd 0 PWL(0 0 1u {vdd})
Vfeed feed 0 PWL(0 0 1u {vdd})
Vrf rfsrc 0 0
Rsrc rfsrc src 50
Rload load 0 50
.tran 2p {tstop} 0 20n
.control
run
set filetype=binary
write wake_iref.raw time i(vfeed) v(iref) v(xdut.xcore.g)
.endc
