# pa_stage layout

The CS row (80 unit fingers, with a tied-off nf 2 dummy at each end sharing its guard ring) runs
along the bottom of the cell, directly under the source side of the CG, so a CS drain reaches the CG
source above it over about 10 um of met2 and the first x bus. The CG is drawn as five rows of 48
fingers, each as wide as the CS row, and neighbouring rows share their buses (x, d, x, d, x, d from
the bottom), which meet a 3.8 um x strap on the left and a 4 um met3 d strap on the right. The CS
sources drop to a 4 um met2 and met3 strap of their own along the bottom edge, which carries nothing
but the RF ground. We sized every strap on the drain path for at least 1.9 times the average current
it carries (20 mA through the stage), using the kit's limits at 90 C (2.8 mA/um on met1 and met2,
6.8 mA/um on met3). Each finger's via run covers only the end where its strap leaves, the CG rows
draw drain and source met1 at opposite ends of the finger, and li over every CG gate screens the
drain li from the source li, because drain-to-source coupling in the CG gives the drain a negative
conductance above 4.5 GHz (129 fF of it did, the drawn 29 fF does not). Cin fills the left side,
mirrored so that its bottom-plate contact faces the in pin, and Rgs sits beside the CS gate bar with
about 9 um of free room before the array for a gate clamp. Cf abuts the d strap with its bottom
plate and Rf runs along the top edge, so the only long route is the met4 line from f and g, kept
clear of the array's buses. The ports leave at the edges: in on the left (met3), g on the top
(met4), d on the right on Cf's bottom plate (met3), vcas on the right (met1) and vss along the
bottom (met2).

![pa_stage layout, 120 x 67 um](layout_pa_stage.png)

| figure (tt) | schematic | extracted |
|---|---|---|
| area | | 8064 um2 |
| wiring capacitance | | 867 fF |
| drain capacitance, Im(Y) at 2.45 GHz, 4 mA, vcas 2.03 V, gate AC-grounded | 0.49 pF | 0.70 pF |
| gate voltage for 4 mA (pa_idle.sp) | 0.797 V | 0.796 V |
| gain at 2.45 GHz (pa_sp.sp) | 13.31 dB | 12.20 dB |
| least Rollett K, 0.5 to 10 GHz (pa_sp.sp) | 1.74 | 1.84 |
