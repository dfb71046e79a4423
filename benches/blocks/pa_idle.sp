* pa_stage with cascode_divider and the networks: the gate voltage for 4 mA idle drain current, found
* by a slow ramp and checked by a flat transient (never .op), and the small-signal impedance of the
* gate node g at 2.45 GHz for the adaptive bias. RF off, source and load 50 ohm.
* The gate is biased from an ideal source through 4 kohm, the adaptive bias's Rg.
* Run from benches/blocks after writing the corner's models and the leaf netlists:
*   python3 ../header.py tt > ../../build/blocks/pa_header.spice
*   make -C ../.. build/cells/pa_stage.spice build/cells/cascode_divider.spice && sed 's/^\*\*\.\(subckt\|ends\)/.\1/' ../../build/cells/{pa_stage,cascode_divider}.spice | grep -v '^\.end$' > ../../build/blocks/pa_cells.spice
*   ngspice -D ngbehavior=hsa -D ng_nomodcheck -D num_threads=1 -b pa_idle.sp
* (the three settings of the project's .spiceinit; the kit's models need hsa). Figures print as name = value.
.include ../../build/blocks/pa_header.spice
.include ../../build/blocks/pa_cells.spice
.include ../match_in.spice
.include ../match_out.spice
Vfeed feed 0 {vdd}
Vdd vdd 0 {vdd}
Xdiv vdd vdd vcas 0 cascode_divider
Vb vb 0 pwl(0 0.6 3u 1.05)
Rb vb g 4k
Ig 0 g dc 0 ac 0
Rsrc src 0 50
Xin src rfin 0 match_in
Vcin rfin rfin_pa 0
Xpa rfin_pa g d vcas 0 pa_stage
Xout d feed load 0 match_out
Rload load 0 50
.control
tran 2n 3u
let id = -i(vfeed)
meas tran vg_ramp_v find v(g) when id=4m
set vg_found = $&vg_ramp_v
alter @vb[pwl] = [ 0 $vg_found 1 $vg_found ]
tran 1n 1u
meas tran ifeed_a avg i(vfeed) from=600n to=1u
meas tran idd_a avg i(vdd) from=600n to=1u
meas tran vcas_v avg v(vcas) from=600n to=1u
let idle_ma = -1e3*ifeed_a
let idd_ua = -1e6*idd_a
echo vg_idle = $vg_found
print idle_ma idd_ua vcas_v
alter @ig[acmag] = 1
ac lin 1 2.45e9 2.45e9
let zg = v(g)
* current into the gate side: the injected 1 A less Rb's and Cin's (i(vcin) flows from rfin into in)
let yside = (1 - v(g)/4e3 + i(vcin))/v(g)
let zside = 1/yside
let zg_re = real(zg)
let zg_im = imag(zg)
let zgate_re = real(zside)
let zgate_im = imag(zside)
print zg_re zg_im zgate_re zgate_im
.endc
.end
