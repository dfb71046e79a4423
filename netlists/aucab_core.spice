* Aucab drawn core: the cascode gain stage, its adaptive bias and the replica mirror that sets its idle point.
* Hand-written level above the leaf schematics (cells/*.sch, netlisted into build/cells/). Ports:
*   in     RF input (the macro pin rfin); DC-blocked inside pa_stage by Cin
*   d      cascode drain (the macro pin rfout), fed through match_out's choke
*   vcas   cascode gate bias from cascode_divider
*   ibias  the trimmed reference current, sunk by trim_ladder out of the replica mirror
*   en     enable: low stops the replica and the adaptive bias and holds g at vss
*   vdd vss
* Inner nets that benches probe: g (the CS gate), vrep (the replica's gate voltage).
.subckt aucab_core in d vcas ibias en vdd vss
* the gain stage: CS nfet_01v8 under CG g5v0d10v5, Cin from in to g, Rf-Cf from d to g
xpa in g d vcas vss pa_stage
* the two-stage subthreshold adaptive bias: g's mean = vrep at idle, rising with drive
xab g vrep en vdd vss adaptive_bias
* the 1/10 replica of the CS-CG stack, closed through a follower: sets vrep for the trimmed idle current
xrm ibias vcas vrep en vdd vss replica_mirror
.ends aucab_core
