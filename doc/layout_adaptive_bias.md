# adaptive_bias layout

The cell is 74.5 by 60 um, drawn by `layout/adaptive_bias.tcl` from the kit's own device generators. The four
MIMs fill the bottom row (Cvc, Cs1, Cs and CB from left to right), each under the devices it serves, and the vss
rail runs along their top edge on metal2, taking the three grounded bottom plates through a metal3 strip above the
plate edge because via2 must stay 0.1 um off the MIM. Stage 1 is one column above Cs1, with Ml at the bottom, then
M1, then the cascode Mc, so s1 and d1 are only a few microns of metal2. M1 and Ml are the kit's nfet_01v8 at W 3
L 0.15 with default options and vertical gates, exactly like a CS unit finger, and M1's two gate contacts (the
generator puts one at each end) are joined by a metal1 loop on its right. The divider R1 and R2 sits between that
loop and the Cs bottom plate, which a metal3 strip joins directly, so node a carries about 5 fF of wiring beside
the 4.3 fF from the plate itself to the substrate. The p-mirror is one row of seven identical nf 4 units (W 5 L 1)
in the order dummy, M2, M2r, Mpd, M2r, M2, dummy, so all three devices share one centroid and no active finger sits
near the end of the common n-well, and the dummies have every terminal on vdd. A metal1 gate line (dp) crosses the
five active units, metal2 straps carry vg1, nr and dp out of the row's right end, and the vdd plate above the row
reaches down only to the source fingers to keep it off the gate line. The return mirror is four single W 3 L 1
fingers in the order Mno, Mnd, Mnd, Mno, and Mpc has its own n-well at vc, more than 5 um from the vdd wells. The
whole block draws 0.2 mA at most, so straps are 0.5 um metal2, and the RF path from Rg to the Cs top plate is a
short metal4 strap (g sees 2.9 fF to ground). Ports leave at the edges, with g at the bottom on metal4 under Cs,
vrep on a metal2 track at the left edge, and the vdd and vss rails across the full width (labels at the left).

Magic reports 267 fF of wiring, but about 78 fF of that is its own plate-to-plate figure inside the four MIMs
(11.4 fF for the bare 11 by 11 um kit cell and 22.2 fF for a 15.6 by 15.6 um one). It sits in parallel with the
MIM model, so the extracted netlist overstates Cs by 4.6 % and the bypass capacitors by about 4.5 %.

The extracted cell still does its job. In the drive bench (`benches/blocks/ab_drive.sp`, tt) it raises g's mean by
86.5 mV at 0.51 V peak and by 157.3 mV at 1.23 V, against 88.1 and 155.9 mV from the schematic, and g settles in
270 ns after the drive comes on, against 269 ns. The idle bench gives 2.18 uA from vdd at 3.3 V (2.17 uA from the
schematic) and 0.263 mS of conductance at g (0.265 mS from the schematic), while the susceptance at g grows from
0.19 to 0.36 mS, about 11 fF more.

![adaptive_bias layout](layout_adaptive_bias.png)
