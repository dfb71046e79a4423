* rm_codes: drain current and replica-to-gain CS Vds gap for every trim code, at 27 C and the header's supply (vdd).
* One session; each code is a transient from a 1 us supply ramp, read over 8..10 us (never from .op).
* Preparation (a run folder of your own, e.g. build/blocks/rm; from the repository root after `make build/cells/replica_mirror.spice
* build/cells/trim_ladder.spice`):
*   python3 benches/header.py tt > RUN/header.spice        (or ss_cold ... ff_hot; --mismatch --seed N for a draw)
*   sed 's/^\*\*\.subckt/.subckt/;s/^\*\*\.ends/.ends/' build/cells/replica_mirror.spice build/cells/trim_ladder.spice \
*     | grep -v '^\.end$' > RUN/rm_cells.spice
* then `cd RUN && ngspice -b DECK` with a .spiceinit holding set num_threads=1, set ng_nomodcheck, set ngbehavior=hsa.
* Bench-only ideal parts: IREF 10 uA, code levels 0 or vdd through 1 kohm, vcas = 0.58 vdd (rvc, 9 pF: optional lag),
* iinj into vrep (the adaptive bias's DC at full drive), and the gain-device stand-in (pa_stage CS-CG stack, gate
* through the adaptive bias's 4 kohm Rg, 10 pF input capacitor to a 50 ohm source).
.include header.spice
.include rm_cells.spice
.param code=8 vsup=vdd rvc=1 iinj=0
.param b0='code-2*floor(code/2)' b1='floor(code/2)-2*floor(code/4)' b2='floor(code/4)-2*floor(code/8)' b3='floor(code/8)'
* supply and drain feed ramp together in 1 us; the code pins follow vdd (0 or vdd through 1 kohm)
Vdd vdd 0 PWL(0 0 1u 'vsup')
Vdf dfeed 0 PWL(0 0 1u 'vsup')
* vcas: 0.58 vdd; rvc (default 1 ohm) with 9 pF models the cascode divider's lag when set to its Thevenin resistance
Evc vcas0 0 vdd 0 0.58
Rvc vcas0 vcas 'rvc'
Cvc vcas 0 9p
* iinj: DC current pushed into vrep (the adaptive bias at full drive), stepped on at 12 us
Iinj 0 vrep PWL(0 0 12u 0 12.1u 'iinj')
Iref 0 iref 10u
Et0 t0s 0 vdd 0 'b0'
Et1 t1s 0 vdd 0 'b1'
Et2 t2s 0 vdd 0 'b2'
Et3 t3s 0 vdd 0 'b3'
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Xtl iref t0 t1 t2 t3 vdd ibias vdd 0 trim_ladder
Xrm ibias vcas vrep vdd vdd 0 replica_mirror
Xg vrep vcas dfeed 0 gain_standin
.subckt gain_standin vrep vcas d vss
* CS nfet_01v8 W 240 nf 80 L 0.15 under CG nfet_g5v0d10v5 W 400 nf 80 L 0.5; gate through Rg from vrep
Rg vrep g 4k
Cin g in 10p
Rs in vss 50
XMcs dg g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=80 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XMcg d vcas dg vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1200 nf=240 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
.ends
.tran 5n 10u
.control
set width=200
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  option temp=27
  run
  meas tran idrain avg i(vdf) from=8u to=10u
  meas tran ivdd avg i(vdd) from=8u to=10u
  meas tran iref_v avg v(iref) from=8u to=10u
  let gapv = v(xrm.rcs_d) - v(xg.dg)
  meas tran gap avg gapv from=8u to=10u
  meas tran vrep_v avg v(vrep) from=8u to=10u
  let drain_ma = -idrain*1000
  let gap_mv = gap*1000
  let vdd_ma = -ivdd*1000
  echo "code $c drain_ma $&drain_ma gap_mv $&gap_mv vdd_ma $&vdd_ma vrep_v $&vrep_v"
  destroy all
end
.endc
.end
