* Aucab power-up and power-down: the trimmed part at code {code}, vdd and the drain feed ramp up in
* 1 us, hold, and ramp down in 1 us, RF off. Prints the peak voltages across the CS device, M1 and
* the cascode over the whole record.
.include fixture.spice
.param code=8 tramp=1u tdown=20u tstop=30u
Vdd vdd 0 PWL(0 0 {tramp} {vdd} {tdown} {vdd} {tdown + tramp} 0 {tstop} 0)
Vfeed feed 0 PWL(0 0 {tramp} {vdd} {tdown} {vdd} {tdown + tramp} 0 {tstop} 0)
Vrf rfsrc 0 0
Rsrc rfsrc src 50
Rload load 0 50
.tran 10n {tstop} 0 20n uic
.control
run
let cs_vgs_peak_v = vecmax(abs(v(xdut.xcore.xpa.gi) - v(vss_pin)))
let cs_vgd_peak_v = vecmax(abs(v(xdut.xcore.xpa.gi) - v(xdut.xcore.xpa.x)))
let cs_vds_peak_v = vecmax(abs(v(xdut.xcore.xpa.x)))
let m1_vgs_peak_v = vecmax(abs(v(xdut.xcore.xab.a) - v(xdut.xcore.xab.s1)))
let m1_vgd_peak_v = vecmax(abs(v(xdut.xcore.xab.a) - v(xdut.xcore.xab.d1)))
* the cascode's gate on its bus cg, behind Rv, as the large and off benches read it
let cg_vgd_peak_v = vecmax(abs(v(xdut.xcore.xpa.cg) - v(drain_net)))
let cg_vds_peak_v = vecmax(abs(v(drain_net) - v(xdut.xcore.xpa.x)))
print cs_vgs_peak_v cs_vgd_peak_v cs_vds_peak_v m1_vgs_peak_v m1_vgd_peak_v cg_vgd_peak_v cg_vds_peak_v
.endc
