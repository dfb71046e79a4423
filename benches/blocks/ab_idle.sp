* ab_idle: adaptive_bias with RF off: g's offset from vrep and the block's supply current at vdd 3.0, 3.3
* and 3.6 V (transients after start-up), and the admittance it adds at g at 2.45 GHz (AC, at the corner's vdd).
* Run from the repository root in a run folder RUN of its own (one ngspice per folder):
*   mkdir -p RUN && python3 benches/header.py tt > RUN/header.spice
*   make build/cells/adaptive_bias.spice && sed 's/^\*\*\.\(subckt\|ends\)/.\1/' build/cells/adaptive_bias.spice | grep -v '^\.end$' > RUN/adaptive_bias.spice
*   printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > RUN/.spiceinit
*   cp benches/blocks/ab_idle.sp RUN/ && cd RUN && ngspice -b ab_idle.sp
* vrep: the CS gate voltage for 4 mA at a 0.6 V drain at this corner, behind 2 kohm.
* en is tied to vdd, so the block is on.
.include header.spice
.include adaptive_bias.spice

Vdd vdd 0 {vdd}
Vrep vrep0 0 0.8
Rrep vrep0 vrep 2k
Vdcs dcs 0 0.6
XCS dcs g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=80 ad='40*3*0.29' as='41*3*0.29' pd='2*40*(3+0.29)'
+ ps='2*41*(3+0.29)' nrd='0.29/240' nrs='0.29/240' sa=0 sb=0 sd=0 mult=1 m=1
Vdt dt 0 0.6
Vgt gt 0 0.8
XCSt dt gt 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=80 ad='40*3*0.29' as='41*3*0.29' pd='2*40*(3+0.29)'
+ ps='2*41*(3+0.29)' nrd='0.29/240' nrs='0.29/240' sa=0 sb=0 sd=0 mult=1 m=1
* RF source off (AC 1 V for the admittance run only), 50 ohm, 10 pF into g
Vrf e 0 dc 0 ac 1
Rs e rf 50
Cc rf g 10p
Vgm g gb 0
X1 gb vrep vdd vdd 0 adaptive_bias
.save v(g) v(vrep) i(Vdd) i(Vrep) i(Vgm) v(gt) i(Vdt)

.control
dc Vgt 0.5 1.1 0.5m
meas dc vrep_v find v(gt) when i(Vdt)=-4m
alter Vrep dc = $&vrep_v
set vrep_found = "$&vrep_v"
echo "vrep_v = $vrep_found"
ac lin 1 2.45e9 2.45e9
let yb = i(Vgm) / v(g)
let re_y_ms = 1e3 * real(yb)
let im_y_ms = 1e3 * imag(yb)
echo "re_y_ms = $&re_y_ms"
echo "im_y_ms = $&im_y_ms"
foreach vs 3.0 3.3 3.6
  alter Vdd dc = $vs
  tran 1n 1.5u
  meas tran gm avg v(g) from=1.2u to=1.5u
  meas tran vm avg v(vrep) from=1.2u to=1.5u
  meas tran id avg i(Vdd) from=1.2u to=1.5u
  meas tran ir avg i(Vrep) from=1.2u to=1.5u
  let offset_uv = 1e6 * (gm - vm)
  let idle_ua = -1e6 * id
  let pull_ua = -1e6 * ir
  echo "vdd $vs: offset_uv = $&offset_uv idle_ua = $&idle_ua vrep_pull_ua = $&pull_ua"
end
.endc
.end
