* cs_drift: how the gain device's idle current moves when its gate voltage is held and its threshold or
* temperature is not the replica's (review R24). The CS row alone (80 fingers of W 3 L 0.15) at its
* drain's idle voltage, the gate held at the 4 mA point found here.
* Run at 27 C (the deck sets 27 and 29 C itself) from benches/blocks after writing the corner's models:
*   python3 ../header.py tt > ../../build/blocks/pa_header.spice
*   ngspice -D ngbehavior=hsa -D ng_nomodcheck -D num_threads=1 -b cs_drift.sp
* Prints the gate voltage for 4 mA, gm/Id there (the idle's change per volt of threshold offset) and
* the current's change per kelvin at that gate voltage, in percent.
.include ../../build/blocks/pa_header.spice
* x, the CS drain, sits about 1 V above vss at idle (the cascode's source)
Vd d 0 1.0
Vg g 0 0.8
XMcs d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=80 ad=0 as=0 pd=0 ps=0
.control
option temp=27
dc Vg 0.6 0.9 0.0005
let id = -i(vd)
let gm_id = deriv(id) / id
meas dc vg_4ma_v when id=4m
meas dc gm_id_per_v find gm_id when id=4m
option temp=29
dc Vg 0.6 0.9 0.0005
let id = -i(vd)
meas dc i_warm find id at=$&dc1.vg_4ma_v
let drift_pct_per_k = 100 * (i_warm / 4m - 1) / 2
print dc1.vg_4ma_v dc1.gm_id_per_v drift_pct_per_k
.endc
.end
