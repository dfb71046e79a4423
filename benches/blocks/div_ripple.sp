* div_ripple: supply ripple on vcas, cascode_divider loaded by its route and pa_stage's cascode gate (Rv, Cvb, Rd)
* Run from benches/blocks as pa_idle.sp says (pa_header.spice for the corner, pa_cells.spice from the pa_stage
* and cascode_divider netlists); for the string without its MIM, delete the line XCb from pa_cells.spice.
* Prints vcas's and the CG gate bus's ripple for 10 mV on vdd at 1 MHz, and where vcas/vdd falls 3 dB under its DC ratio.
.include ../../build/blocks/pa_header.spice
.include ../../build/blocks/pa_cells.spice
.include ../match_in.spice
.include ../match_out.spice
* vg: the corner's 4 mA idle gate voltage from pa_idle.sp (tt here)
.param vg=0.797
* the ripple, read in .control
.csparam ripple=10m fripple=1meg
Vdd vdd 0 dc {vdd} ac 1
Vfeed feed 0 {vdd}

* divider, en high with vdd
Xdiv vdd vdd vdiv 0 cascode_divider

* the route, as in routed.spice
Lvcas vdiv vcas 0.25n
Cw_vcas vdiv 0 48f

* the stage at idle, RF off: gate through the adaptive bias's 4 kohm from the idle voltage
Vb vb 0 {vg}
Rb vb g 4k
Rsrc src 0 50
Xin src rfin 0 match_in
Xpa rfin g d vcas 0 pa_stage
Xout d feed load 0 match_out
Rload load 0 50

.control
ac dec 100 10k 100meg
meas ac ratio_dc find vm(vdiv) at=10k
meas ac ratio_vcas find vm(vdiv) at=$&fripple
meas ac ratio_cg find vm(xpa.cg) at=$&fripple
let corner_ratio = ratio_dc / sqrt(2)
meas ac corner_hz when vm(vdiv)=$&corner_ratio
let vcas_ripple_mv = 1000 * ripple * ratio_vcas
let cg_ripple_mv = 1000 * ripple * ratio_cg
print vcas_ripple_mv cg_ripple_mv
.endc
.end
