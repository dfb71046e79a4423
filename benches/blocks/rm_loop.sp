* rm_loop: phase margin of the replica follower loop, broken at the follower's gate (net fg of replica_mirror)
* by a 1 GH / 1 F probe: Lbrk carries the DC bias from the fold node fgd to the gate fg, Cbrk injects the test
* signal at fg, and the loop gain is T = -v(fgd)/v(fg). DC supplies at vsup (code from .param code).
* Preparation: as in rm_codes.sp (RUN/header.spice, RUN/rm_cells.spice), plus the loop-break copy
*   sed -n '/^\.subckt replica_mirror /,/^\.ends/p' RUN/rm_cells.spice > RUN/rm_lb.tmp
*   sed 's/^\.subckt replica_mirror .*/.subckt replica_mirror_lb ibias vcas vrep en vdd vss fgd fg/; / fg /s/ fg / fgd /g; s/^XMf vdd fgd /XMf vdd fg /' RUN/rm_lb.tmp > RUN/rm_cells_lb.spice
* replica_mirror_lb is replica_mirror with the gate of XMf on its own port fg and the fold node (drains of XMfd and
* XMns, top plate of XCc) renamed fgd. Optional load straight on vrep: rxv in series with cxv (robustness check).
.include header.spice
.include rm_cells_lb.spice
.include rm_cells.spice
.param code=8 vsup=vdd cxv=1f rxv=1
.param b0='code-2*floor(code/2)' b1='floor(code/2)-2*floor(code/4)' b2='floor(code/4)-2*floor(code/8)' b3='floor(code/8)'
Vdd vdd 0 'vsup'
Vdf dfeed 0 'vsup'
Evc vcas 0 vdd 0 0.58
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
Xrm ibias vcas vrep vdd vdd 0 fgd fg replica_mirror_lb
Lbrk fgd fg 1G
Cbrk fg inj 1
Vinj inj 0 dc 0 ac 1
* optional extra load straight on vrep (series rxv, shunt cxv) for the robustness check
Rxv vrep xv 'rxv'
Cxv xv 0 'cxv'
Xg vrep vcas dfeed 0 gain_standin
.subckt gain_standin vrep vcas d vss
Rg vrep g 4k
Cin g in 10p
Rs in vss 50
XMcs dg g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=80 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XMcg d vcas dg vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1200 nf=240 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
.ends
.control
set width=200
op
echo "op vrep $&v(vrep) fg $&v(fg) top $&v(xrm.top) drain_ma_op $&i(vdf)"
ac dec 40 1k 10G
let t = -v(fgd)/v(fg)
let mag = db(t)
let ph = 180*cph(t)/pi
meas ac a0_db find mag at=1k
meas ac fu_hz when mag=0 fall=1
meas ac ph_u find ph when mag=0 fall=1
meas ac gm_db find mag when ph=-180 fall=1
let pm_deg = 180 + ph_u
echo "loop a0_db $&a0_db fu_hz $&fu_hz pm_deg $&pm_deg gm_db $&gm_db"
.endc
.end
