# Aucab drawn core: layout

The core's three leaves (pa_stage, adaptive_bias and replica_mirror) are drawn by one Magic script,
`layout/aucab_core.tcl`, which places the kit's own device generators, wires them with straight
metal and labels the ports and the nets that the benches probe. `make layout` runs it and writes
one GDS per leaf into `build/layout/` (never committed). trim_ladder, cascode_divider and the two
networks are not drawn.

![The three drawn leaves: pa_stage, adaptive_bias, replica_mirror](layout.png)

The picture is drawn by `doc/layout_plot.py` (`make plots`) from the GDS of the last `make layout`.

| leaf | size | area | extracted wiring | ports, where they leave |
|---|---|---|---|---|
| pa_stage | 152 x 67 um | 10245 um2 | 1009 fF | in left (met3), g top (met4), d right (met3), vcas right (met1), vss bottom (met2) |
| adaptive_bias | 74.5 x 60 um | 4470 um2 | 267 fF | g bottom (met4), vrep left (met2), vdd and vss rails across the top and bottom |
| replica_mirror | | 8493 um2 | 797 fF | ibias and vcas left (met2), vrep bottom (met3), vdd top and vss bottom (met2) |

Areas and wiring capacitance are the figures `CELL.area_um2` and `CELL.wiring_fF` of
`signoff run signoff/aucab_core.toml`.

## pa_stage

The CS row (80 unit fingers of W 3 L 0.15, with a tied-off two-finger dummy at each end inside
its guard ring) runs along the bottom of the cell, directly under the source side of the CG, so a
CS drain reaches the CG source above it over about 10 um of met2. The CG is five rows of 48 fingers,
each as wide as the CS row; neighbouring rows share their buses (x, d, x, d, x, d from the bottom),
which meet a 3.8 um x strap on the left and a 4 um met3 d strap on the right. The CS sources drop to
a 4 um met2 and met3 strap of their own along the bottom edge, which carries nothing but the RF
ground and meets the vss port there. Every strap on the drain path carries at least 1.9 times its
share of the 20 mA average (50 mA peak), by the kit's current-density limits at 90 C (2.8 mA/um on
met1 and met2, 6.8 mA/um on met3).

Drain-to-source capacitance inside the CG is the hazard of this cell: with the gate at AC ground it
gives the drain a negative conductance, and the first extraction (129 fF) made S22 pass 1 above
4.5 GHz. Each finger's via run therefore covers only the end where its strap leaves, the drain and
source met1 sit at opposite ends of each finger, and li over every CG gate screens the drain li from
the source li. That brought it to 29 fF, and moved 170 fF onto vcas, an AC ground, which adds to the
drain capacitance that match_out's choke resonates (row drain_cap).

Cin stands left of the arrays, mirrored so that its bottom-plate contact faces the left edge, and
Rgs and Rgs2 are stacked beside the CS gate bar, their rings joined on li. Cf abuts the d strap
with its bottom plate and Rf runs along the top edge, so the only long route is the met4 line from
f and g, kept clear of the array's buses.

The gate clamp has its own column left of Cin, about 50 um from the x and d buses that carry the
output swing. Mcp and Mcn share one guard ring over a vss strap that runs under Cin to the RF
ground, and Ccl stands on the 2 um k bar above them with its bottom-plate contact facing down, so k
is no longer than that bar (sized for 12 mA rms against the clamp's 10 mA peak). g reaches Ccl's
top plate over a short met5 bridge across Cin's in contact, and in leaves the left edge on a 4 um
met3 route above Ccl. The clamp adds about 5 fF to g and puts 49 fF from k to vss. Magic also
reports each MIM's own plate overlap beside it (79 fF on Ccl, 162 fF on Cin), in parallel with the
MIM model.

## adaptive_bias

The four MIMs fill the bottom row (Cvc, Cs1, Cs and CB), each under the devices it serves, and the
vss rail runs along their top edge. Stage 1 is one column above Cs1 (Ml, then M1, then the cascode
Mc), so s1 and d1 are a few microns of metal2. M1 and Ml are CS unit fingers drawn exactly as the
gain device's. The p-mirror is one row of seven identical units, dummy, M2, M2r, Mpd, M2r, M2,
dummy, so all three devices share one centroid and no active finger sits at the end of the common
n-well. The return mirror is Mno, Mnd, Mnd, Mno. Mpc has its own n-well at vc, more than 5 um from
the vdd wells. The long resistors R1, R2 and R3 are single snakes whose segment lengths were tuned
so that the extracted lengths match the schematic's (doc/failures.md, entry 29). Magic counts about
78 fF of plate-to-plate capacitance inside the four MIMs on top of the MIM model, so the extracted
netlist overstates those capacitors by about 4.5 %.

## replica_mirror

The p mirror fills the top row in its 12/2 unit finger with shared n-well rings: the two 21-finger
halves of Mpo sit either side of Mpd, with Mpn at the left end, so Mpd sits on Mpo's centroid and a
gradient along the row drops out of the 14:1 ratio. The cascodes Mpdc and Mfd sit below Mpd beside
Cc. Mcs is eight CS unit fingers drawn as the gain device's (W 3 L 0.15, the generator's default
options, gates vertical) with a tied-off two-finger dummy at each end, and the 25-finger replica CG
sits right above it in the gain CG's 5 um finger. The n mirror and the follower share the bottom
row, 1 um apart (abutted thick-oxide devices break the HVNTM spacing). Cc is four 24.92 um MIM
units, since the generator draws at most 30 um a side; the schematic took the same units
(5.03 pF at tt, as before).

## The replica and the gain device in the macro

The replica's CS fingers are the gain device's unit finger in the same orientation, both arrays
with end dummies, so their systematic offsets (lithography, stress from the array's edge) are
alike. The two arrays are in different leaves, so in the macro replica_mirror must be placed
beside pa_stage's CS row, with its Mcs row parallel to that row and at the same height, and the
adaptive bias between them and the gain stage's gate. The level above the leaves is SPICE
(`netlists/aucab_core.spice`) and is not drawn, so this placement is a rule for the macro's
integrator, and the mismatch rows (idle_mismatch, idle_mismatch_corners) are what the design is
held to.

## Extraction

Each leaf is extracted by Magic through signoff's match (capacitance only; no wire resistance and
no inductance). Magic writes a multi-finger device as one instance a finger, which made a whole
amplifier run about three times slower than the schematic (a 60 ns piece of the drive deck: 13.3 s
against 3.8 s). `make extracted` therefore merges the fingers that share their four nets, length and
finger width into one device of the summed width, areas and perimeters (`benches/merged.py`), and
keeps every capacitance; that netlist (4.9 s on the same piece) is what both configurations
simulate, through their `extracted` keys. signoff checks that it matches the schematic and holds
Magic's capacitance.
