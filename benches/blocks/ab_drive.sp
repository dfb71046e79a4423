* ab_drive: adaptive_bias alone, its gate load the real CS device; RF staircase at g, then drive steps.
* Run from the repository root in a run folder RUN of its own (one ngspice per folder):
*   mkdir -p RUN && python3 benches/header.py tt > RUN/header.spice
*   make build/cells/adaptive_bias.spice && sed 's/^\*\*\.\(subckt\|ends\)/.\1/' build/cells/adaptive_bias.spice | grep -v '^\.end$' > RUN/adaptive_bias.spice
*   printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > RUN/.spiceinit
*   cp benches/blocks/ab_drive.sp RUN/ && cd RUN && ngspice -b ab_drive.sp
* vrep: the CS gate voltage for 4 mA at a drain of 0.6 V, found at the corner by the DC sweep below,
* behind 2 kohm (a stand-in for the replica's follower). RF: 50 ohm source, 10 pF coupling into g.
* Drive: EMF steps of 0, 0.1, 0.3, 0.5, 0.7, 1.0, 1.2 V (x emf_per_v, about that peak at g), 600 ns each,
* then 0, 0.7, 0 for the settling times, with en tied to vdd (block on). Prints name = value; amplitudes
* in V, rises in mV.
.include header.spice
.include adaptive_bias.spice
.param emf_per_v=1.1 tstep=600n

Vdd vdd 0 {vdd}
Vrep vrep0 0 0.8
Rrep vrep0 vrep 2k
* the gain device: CS nfet_01v8 W 240 nf 80 L 0.15, drain held at 0.6 V
Vdcs dcs 0 0.6
XCS dcs g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=80 ad='40*3*0.29' as='41*3*0.29' pd='2*40*(3+0.29)'
+ ps='2*41*(3+0.29)' nrd='0.29/240' nrs='0.29/240' sa=0 sb=0 sd=0 mult=1 m=1
* a copy of the CS for the DC search of vrep
Vdt dt 0 0.6
Vgt gt 0 0.8
XCSt dt gt 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=80 ad='40*3*0.29' as='41*3*0.29' pd='2*40*(3+0.29)'
+ ps='2*41*(3+0.29)' nrd='0.29/240' nrs='0.29/240' sa=0 sb=0 sd=0 mult=1 m=1
* RF source: EMF envelope (1 ns edges) times the carrier
Vamp amp 0 PWL(0 0 600n 0 601n {0.1*emf_per_v} 1200n {0.1*emf_per_v} 1201n {0.3*emf_per_v}
+ 1800n {0.3*emf_per_v} 1801n {0.5*emf_per_v} 2400n {0.5*emf_per_v} 2401n {0.7*emf_per_v} 3000n {0.7*emf_per_v}
+ 3001n {1.0*emf_per_v} 3600n {1.0*emf_per_v} 3601n {1.2*emf_per_v} 4200n {1.2*emf_per_v} 4201n 0 4800n 0
+ 4801n {0.7*emf_per_v} 5400n {0.7*emf_per_v} 5401n 0 6000n 0)
Brf e 0 V=v(amp)*sin(2*3.14159265*2.45e9*time)
Rs e rf 50
Cc rf g 10p
Vgm g gb 0
X1 gb vrep vdd vdd 0 adaptive_bias
* probes (bench only): g's mean through three buffered 1 ns RC sections; power into the block at g;
* M1's terminal differences
E1 p0 0 g 0 1
Rp1 p0 p1 1k
Cp1 p1 0 1p
E2 p1b 0 p1 0 1
Rp2 p1b p2 1k
Cp2 p2 0 1p
E3 p2b 0 p2 0 1
Rp3 p2b gf 1k
Cp3 gf 0 1p
Bpw pwr 0 V=v(g)*i(Vgm)
Bgs1 vgs1 0 V=v(x1.a)-v(x1.s1)
Bgd1 vgd1 0 V=v(x1.a)-v(x1.d1)
.options method=gear reltol=1e-4
.save v(g) v(gf) v(vrep) i(Vdd) i(Vrep) v(pwr) v(vgs1) v(vgd1) v(x1.vg1) v(gt) i(Vdt)

.control
dc Vgt 0.5 1.1 0.5m
meas dc vrep_v find v(gt) when i(Vdt)=-4m
alter Vrep dc = $&vrep_v
set vrep_found = "$&vrep_v"
tran 4p 6u 0 8p
echo "vrep_v = $vrep_found"
let k = 0
while k < 7
  let t1 = (k + 1) * 600n - 100n
  let t2 = (k + 1) * 600n
  let t3 = t2 - 20n
  meas tran gm avg v(g) from=$&t1 to=$&t2
  meas tran vm avg v(vrep) from=$&t1 to=$&t2
  meas tran gx max v(g) from=$&t3 to=$&t2
  meas tran gn min v(g) from=$&t3 to=$&t2
  meas tran id avg i(Vdd) from=$&t1 to=$&t2
  meas tran ir avg i(Vrep) from=$&t1 to=$&t2
  meas tran pin avg v(pwr) from=$&t1 to=$&t2
  let amp = (gx - gn) / 2
  if k = 0
    let g_idle = gm
    let offset_mv = 1e3 * (gm - vm)
    let offset_uv = 1e6 * (gm - vm)
    let idle_ua = -1e6 * id
    echo "offset_mv = $&offset_mv"
    echo "offset_uv = $&offset_uv"
    echo "idle_ua = $&idle_ua"
  end
  let rise_mv = 1e3 * (gm - g_idle)
  let pull_ua = -1e6 * ir
  let idd_ua = -1e6 * id
  let gre_ms = 0
  if amp > 1m
    let gre_ms = 2e3 * pin / amp^2
  end
  echo "step $&k: amp_v = $&amp rise_mv = $&rise_mv vrep_pull_ua = $&pull_ua idd_ua = $&idd_ua re_y_ms = $&gre_ms"
  let k = k + 1
end
* settling: g's mean (probe gf) to 90 % of each step; the probe adds about 3 ns
meas tran g_hi avg v(g) from=4100n to=4200n
meas tran g_lo1 avg v(g) from=4700n to=4800n
meas tran g_on avg v(g) from=5300n to=5400n
meas tran g_lo2 avg v(g) from=5900n to=6000n
let th1 = g_hi + 0.9 * (g_lo1 - g_hi)
let th2 = g_lo1 + 0.9 * (g_on - g_lo1)
let th3 = g_on + 0.9 * (g_lo2 - g_on)
meas tran t1 when v(gf)=$&th1 fall=1 from=4200n
meas tran t2 when v(gf)=$&th2 rise=1 from=4800n
meas tran t3 when v(gf)=$&th3 fall=1 from=5400n
let settle_off_full_ns = 1e9 * (t1 - 4200n)
let settle_on_ns = 1e9 * (t2 - 4800n)
let settle_off_ns = 1e9 * (t3 - 5400n)
echo "settle_on_ns = $&settle_on_ns"
echo "settle_off_ns = $&settle_off_ns"
echo "settle_off_full_ns = $&settle_off_full_ns"
meas tran vgs_mx max v(vgs1)
meas tran vgs_mn min v(vgs1)
meas tran vgd_mx max v(vgd1)
meas tran vgd_mn min v(vgd1)
let m1_vgs_peak_v = abs(vgs_mx)
if abs(vgs_mn) > m1_vgs_peak_v
  let m1_vgs_peak_v = abs(vgs_mn)
end
let m1_vgd_peak_v = abs(vgd_mx)
if abs(vgd_mn) > m1_vgd_peak_v
  let m1_vgd_peak_v = abs(vgd_mn)
end
echo "m1_vgs_peak_v = $&m1_vgs_peak_v"
echo "m1_vgd_peak_v = $&m1_vgd_peak_v"
.endc
.end
