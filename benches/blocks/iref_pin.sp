* iref_pin: the iref pin's voltage with 10 uA in, and the ladder's output at code 1000, on the extracted trim_ladder
* Run from benches/blocks after `make extracted` and writing the corner's models:
*   python3 ../header.py tt > ../../build/blocks/pa_header.spice
*   ngspice -D ngbehavior=hsa -D ng_nomodcheck -D num_threads=1 -b iref_pin.sp
.include ../../build/blocks/pa_header.spice
.include ../../build/extracted/merged/trim_ladder.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}
Ven en 0 {vdd}
* the replica mirror's input, about 1 V
Vib ibias 0 1.0
Xtrim iref t0 t1 t2 t3 en ibias vdd 0 trim_ladder
.control
op
let iref_pin_v = v(iref)
let ibias_ua = -1e6 * i(vib)
print iref_pin_v ibias_ua
.endc
.end
