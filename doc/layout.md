# Aucab: layout

The five leaves and the macro's top cell `aucab` are drawn by one Magic script,
`layout/aucab_core.tcl`, which places the kit's own device generators, wires them with straight
metal and labels the ports and the nets that the benches probe. `make layout` runs it once for each
part (AUCAB_PART names the leaf, or aucab for the macro, which draws the five leaves in the same
run) and writes one GDS a part into `build/layout/`, with the macro's LEF beside it (never
committed). Each run writes exactly one GDS: Magic drops the res_high_po implant (RPM, 86/20) from
every resistor cell that it writes a second time in one session (doc/failures.md, entry 71).

![The macro aucab: replica_mirror and cascode_divider on the left, pa_stage at the bottom right, adaptive_bias and trim_ladder above it](layout.png)

The picture is drawn by `doc/layout_plot.py` (`make plots`) from the GDS of the last `make layout`.

| part | size | area | extracted wiring | ports, where they leave |
|---|---|---|---|---|
| pa_stage | 233 x 90 um | 20965 um2 | 1770 fF | in left (met3), g top (met4), d right at the top corner (met3), vcas bottom under the cg bus (met2), vss bottom under the CS row (met2) |
| adaptive_bias | 74.5 x 60 um | 4470 um2 | 284 fF | g bottom (met4), vrep and en left (met2), vdd and vss rails across the top and bottom |
| replica_mirror | 111.7 x 76 um | 8493 um2 | 818 fF | ibias, vcas and en left (met2), vrep bottom (met3), vdd top and vss bottom (met2) |
| trim_ladder | 113.1 x 124.5 um | 14085 um2 | 242 fF | iref, t3 to t0 and en top (met2), ibias bottom right (met2), vss rail bottom (met2), vdd a stub at the bottom left |
| cascode_divider | 114 x 66.2 um | 7547 um2 | 439 fF | en top right (met2), vdd rail top and vss rail bottom (met2), vcas bottom right (met3, 4 um) |
| aucab (the macro) | 367.2 x 225.5 um | 82804 um2 | 3730 fF | the pins below |

Areas and wiring capacitance are the figures `CELL.area_um2` and `CELL.wiring_fF` of
`signoff run signoff/aucab_core.toml` (the leaves) and `signoff run signoff/aucab_macro.toml` (the
macro, every leaf and the top level in one flat extraction).

## pa_stage

The CS row (80 unit fingers of W 3 L 0.15, with a tied-off two-finger dummy at each end inside
its guard ring) runs along the bottom of the cell, directly under the source side of the CG, so a
CS drain reaches the CG source above it over about 10 um of met2. The CG is five rows of 48 fingers,
each as wide as the CS row; neighbouring rows share their buses (x, d, x, d, x, d from the bottom),
which meet a 3.8 um x strap on the left and a 4 um d strap on the right. The CS sources drop to
a 4 um met2 and met3 strap of their own along the bottom edge, which carries nothing but the RF
ground and meets the vss port there. The straps are sized for the drain current at +10 dBm, in the
table below.

Drain-to-source capacitance inside the CG is the hazard of this cell: with the gate at AC ground it
gives the drain a negative conductance, and the first extraction (129 fF) made S22 pass 1 above 4.5
GHz. Each finger's via run therefore covers only the end where its strap leaves, the drain and
source met1 sit at opposite ends of each finger, and li over every CG gate screens the drain li from
the source li. That brought it to 29 fF, and moved about 170 fF onto the CG gate, an AC ground,
which adds to the drain capacitance that match_out's choke resonates (row drain_cap). The extraction
of the present cell has 29.6 fF from d to x and 170.6 fF from d to cg.

### The cascode gate's RF ground

The CG gate's AC ground is Cvb, inside the cell (review finding R20). The ten gate straps of the
rows run on past the d strap, 0.5 um wide where they pass under it, to a 4 um cg bus on met1 to
met4, and the bus's met4 runs straight into the top plates of Cvb over the whole height of the
rows, so no gate is more than a few squares of metal from the capacitor (about 0.2 ohm for the ten
straps in parallel). Cvb is six 30 x 30 units in two rows right of the bus. Each unit is turned so
that its bottom-plate contact faces outwards, down in the bottom row and up in the top row; the
top plates then meet across the gaps and are joined on met4 into one plate, and the bottom plates
are joined on met3 into one plate, the net vb, which returns to the RF ground through Rd (below).
Rv stands under the cg bus, its upper end on the bus and its lower end on met2 down to the vcas pin
at the bottom edge, passing under the RF ground bar that runs on to Rd. The vcas riser of the first
cut (0.8 um of met1, 60 um long) is gone.

On the extraction, with the straps of the next section, the sp bench gives 15.16 dB and a least K
of 1.599 at ff_cold, and 11.89 dB and 2.223 at ss_hot, where the first cut gave 15.22 dB and 1.585,
and 12.01 dB and 2.20; the drain bench gives 0.630 pF at tt, where it gave 0.60 pF (`signoff sim`,
one bench and corner at a time). The 0.12 dB lost at ss_hot has not been split between the larger
drain capacitance, to which match_out's choke was not retuned, and the 3.6 fF more that the wider
CS strips put from the CS gate to vss and x.

The bus stands 6.8 um clear of the d strap. At 2.8 um the coupling from d to cg was 171.7 fF, and
a d strap 6 um wide rather than 4 added another 3.2 fF, so both were given up.

Cf stands above the rows with its bottom plate on the top of the d strap, and Rf runs along the top
of the rows, so f is a short met4 jog. The d strap continues up into a d bar of met3 and met4 that
runs along the top of Cvb to the d pin at the top right corner. The bar and the taller strap add
capacitance from d to the grounds: 53.7 fF to vss in the extraction before Rd, against 27.0 fF in
the first cut, and 45.2 fF to vss and 10.4 fF to vb with Rd. Cin stands
left of the arrays, mirrored so that its bottom-plate contact faces the left edge, and Rgs and Rgs2
are stacked beside the CS gate bar, their rings joined on li. The g pin rises on a 2 um met4 line to
the top edge.

### Rd, the damping in Cvb's return

Rd is ten res_high_po units of W 5.73 and L 0.51 in parallel (10 ohm at tt) between vb and the RF
ground. It damps the loop that a bond inductance in vss closes through the CG gate and Cvb. The ten
units stand side by side in one guard ring along the bottom edge, right of Rv, under the
bottom-plate contacts of Cvb's lower row. Cvb was raised 5 um to make room, and the d bar and the d
pin moved up with it, so the outline is unchanged. Rd can't go under the plates, because the kit's
KLayout deck refuses any poly, li or met1 under capm. The lower heads sit on a 3.2 um RF ground bar
of met1, met2 and met3 that runs left into the RF ground strap, on met3 over the vcas riser and on
met1 under it. The upper heads rise on met2 into Cvb's met3 plate, with via2 kept 0.36 um below
capm. From the kit's sheet resistances the bar adds about 0.2 ohm to Rd's 10, and the loop from
the plate through Rd and back along the bar stays within 4 um of the plate.

Whatever cg couples to vss bypasses Rd. Cutting the plate from the RF ground moved 506 fF of the
614 fF that the extraction had from cg to vss over to vb. An li sheet tied to vb at the top of the
bus now lies under the cg bus and the gate straps, which took another 18 fF. The remaining 89 fF
is mostly inside the CG rows, about 16 fF a row, between the gate pads and the rows' own guard
rings. The extracted wiring capacitance (the Cw lines of `build/extracted/merged/pa_stage.spice`)
before and after Rd:

| pair | before Rd | with Rd |
|---|---|---|
| cg to vss | 614.3 fF | 89.3 fF |
| cg to vb | | 559.3 fF |
| vb to vss | | 146.4 fF |
| cg to d | 170.7 fF | 170.6 fF |
| cg to x | 171.3 fF | 171.3 fF |

The 146 fF from vb to vss lies across Rd and matches its 10 ohm only near 100 GHz.

On the extraction with Rd, the sp bench gives the following (`signoff sim signoff/aucab.toml sp`,
one corner a run). The package pass puts vss on 0.2 nH and vdd on 1 nH.

| corner | gain | least K to 20 GHz | gain on the package | least K on the package |
|---|---|---|---|---|
| ff_cold | 15.05 dB | 1.777 | 14.30 dB | -0.099 |
| ss_hot | 11.41 dB | 2.625 | 11.31 dB | 0.579 |

The function bench gives 12.38 dBm at ss_hot, above the 12 dBm of its row. On the package the part
is not yet stable at either corner. The schematic gives a least K of 0.140 at ff_cold on the
package, so the layout costs about 0.24, and the capacitance left from cg to vss is not the cause.
On copies of the extracted netlist at ff_cold, moving those 89 fF over to vb raised K on the package
only from -0.099 to -0.093, dropping the 146 fF from vb to vss gave -0.104, and dropping cg to d and
cg to x gave -0.301.

### Straps and current density

The current is the drain current, -i(vsense), of the large bench on the extraction of the first
layout with Cvb (`signoff sim signoff/aucab.toml large`, one corner at a time), averaged over each
step's 20 ns window:

| corner | +3 dBm mean | +3 dBm rms | +10 dBm mean | +10 dBm rms |
|---|---|---|---|---|
| ff_cold | 27.70 mA | 42.04 mA | 34.20 mA | 49.54 mA |
| ff_hot | 24.57 mA | 37.22 mA | 30.28 mA | 44.15 mA |

The same bench on the finished layout gave 34.28 mA and 49.54 mA at ff_cold and +10 dBm, and the
release run of `signoff/aucab.toml`, with +10 dBm held until vcas settles, 34.02 mA and 49.31 mA
(27.68 and 41.96 mA at +3 dBm; ff_hot 30.23 and 44.05 mA at +10 dBm), all within the table's
budget.

Every strap is sized for the ff_cold figures at +10 dBm, 34.2 mA average and 49.5 mA rms, which lie
7 dB above the absolute-maximum input. The limits are the kit's own, from its technology LEF for
the hd library (nominal corner), at a junction temperature of 90 C: 2.8 mA/um average and 6.1 mA/um
rms on met1 and met2, 6.8 and 14.9 mA/um on met3 and met4, and per cut 0.36 mA on mcon, 0.29 mA on
via1 and 0.48 mA on via2 and via3 (its DCCURRENTDENSITY and ACCURRENTDENSITY entries). The kit gives
no figure for li or licon. A layer's share of a strap is counted at its own limit, the layers in
parallel. The rms figure is never the binding one, since the drain current's rms is 1.45 times its
mean and the rms limits are 2.2 times the average ones; the table gives the average.

| strap | layer, width | current | limit | ratio |
|---|---|---|---|---|
| CS strip, met1 of the finger | met1, 0.26 um | 0.32 mA (3 of 8 mcons below the via run) | 0.73 mA | 2.3 |
| CS strip, mcon | 8 cuts | 0.86 mA | 2.88 mA | 3.4 |
| CS strip, via1 run | 6 cuts | 0.86 mA | 1.74 mA | 2.0 |
| CS strip where drain and source run side by side | met2, 0.34 um | 0.50 mA (3.5 of 6 cuts) | 0.95 mA | 1.9 |
| CS drain or source strip | met2, 0.68 um | 0.86 mA | 1.90 mA | 2.2 |
| CS strip beside a gate via stack | met2, 0.625 um | 0.86 mA | 1.75 mA | 2.0 |
| first x bus, under the CG | met2 to met4, 3.5 um | 27.4 mA (rows 2 to 5) | 57.4 mA | 2.1 |
| x strap | met2 and met3 3.8 um, met4 2.8 um | 27.4 mA | 55.5 mA | 2.0 |
| other x buses, first and second d bus | met2 and met3, 2.17 um | 13.7 mA (two rows) | 20.8 mA | 1.5 |
| top d bus | met2 and met3, 2.17 um | 6.8 mA | 20.8 mA | 3.0 |
| d strap, rows 1 and 2 | met3, 4 um | 13.7 mA | 27.2 mA | 2.0 |
| d strap, rows 3 and 4 | met3 4 um, met4 3 um | 27.4 mA | 47.6 mA | 1.7 |
| d strap above the rows | met3 6 um, met4 5.6 um | 34.2 mA | 78.7 mA | 2.3 |
| d bar to the d pin | met3 and met4, 5.5 um | 34.2 mA | 74.8 mA | 2.2 |
| CG strip | met1 and met2, 0.26 um | 0.29 mA | 0.73 mA | 2.6 |
| CG strip, via1 run and mcons | 5 cuts each | 0.29 mA | 1.45 mA (via1) | 5.1 |
| RF ground strap to the vss port | met2 and met3, 4 um | 19.1 mA (the sources right of the port's centre) | 38.4 mA | 2.0 |

The CS strips carry a finger pair each (80 fingers, 40 drain strips). Each via run holds six cuts
at the end where its strip leaves, and the runs overlap by 1.24 um, where the strips run side by
side at 0.34 um; beyond that only one kind runs and the strip is 0.68 um wide. Beside the five top
gate rungs and the ten bottom gate via stacks (the first cut had one at every drain) a strip keeps
0.14 um from the stack and widens on its far side. In the CG strips (5 um fingers) the mcons and
via1 cover only part of the finger, so li carries up to 0.29 mA along the finger, 1.7 mA/um of its
0.17 um; the kit has no li figure to hold it to.

The inner buses have the least margin, 1.5. met4 over their whole width would bring them to 2.6, and
a 1 um met4 line down their middle to 2.0, but met4's fringe reaches the gate straps and the other
kind of strip in the rows: on every bus the two raised d to cg by 3.5 and 2.5 fF and d to x by 4.0
and 1.0 fF, toward the 40 to 60 fF over which the first cut's least K fell below 1 (doc/failures.md,
entry 27). Only the first x bus and the x strap, which carry twice the current and lie away from the
drains, take met4. The ff_cold current flows at -40 C, well below the 90 C of the limits; at ff_hot
the same buses carry 12.1 mA, 1.7 times under their limit.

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

The enable devices fit in the cell's old outline. The inverter (Min, Mip) sits under Mpb at the
left edge, where en enters on metal2. Its output enb takes over the metal3 trunk that used to tie
Mpb's gate to vss, and runs on metal4 to Mgo, which sits above RA and pulls vg1 down. They added
17 fF of wiring, mostly enb to vdd and vss, and under 0.4 fF on vg1 and vc.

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

The enable devices sit in one row just under the pg strap: the inverter (Min, Mip) and Mpu on a
shared metal1 gate line, fed by en on metal2 from the left edge, with Mpu's drain rising to pg.
Mfo sits beside fg's metal3 riser, and enb reaches it on metal3. No device moved, and the Mcs row
with its dummies is as before. They added 20 fF of wiring, 1.1 fF of it on fg and 1.3 fF on pg.

## Extraction

Each leaf is extracted by Magic through signoff's match (capacitance only; no wire resistance and
no inductance). Magic writes a multi-finger device as one instance a finger, which made a whole
amplifier run about three times slower than the schematic (a 60 ns piece of the drive deck: 13.3 s
against 3.8 s). `make extracted` therefore merges the fingers that share their four nets, length and
finger width into one device of the summed width, areas and perimeters (`benches/merged.py`), and
keeps every capacitance; that netlist (4.9 s on the same piece) is what both configurations
simulate, through their `extracted` keys. signoff checks that it matches the schematic and holds
Magic's capacitance.

The merge is not exact. `make merge-error` runs the core bench on both netlists at the five
corners; on the layout of this release (2026-12-23) Magic's raw extraction gave 0.09 to 0.19 dB
more gain than the merged one:

| corner | raw, dB | merged, dB | raw less merged, dB |
|---|---|---|---|
| tt | 13.612 | 13.502 | 0.110 |
| ss_cold | 14.031 | 13.941 | 0.090 |
| ss_hot | 12.014 | 11.897 | 0.117 |
| ff_cold | 15.103 | 14.982 | 0.121 |
| ff_hot | 13.037 | 12.851 | 0.186 |

So the merged netlist errs low on gain, on the safe side of the gain rows. The difference has not
been traced to a device.

## cascode_divider

The string runs along the bottom of the cell as one row of sixteen res_high_po units (W 5.73, L
23.6) in one guard ring, all straight and in the same orientation. From the left the row holds a
dummy, Rb, R13 down to R6, R5 down to R1, and a second dummy. Neighbouring units are joined on
metal1 at alternate ends, so the chain zigzags from R1's top end (net top, the header's drain) to
R13's bottom end, which sits on the vss rail with Rb's and both dummies' ends. vcas is the bottom
join of R6 and R5. The ratio rests on the thirteen units being alike. A gradient along the row is
not cancelled, since the upper leg's centroid sits 6.5 units right of the lower leg's. A gradient of
0.1 % a unit (6.21 um) moves vcas by 0.25 %, about 5 mV at 3.3 V.

Cb's three 30 x 30 units stand in a row right above the string, with Rb's top end under the first
unit. The kit's KLayout deck refuses poly, li or metal1 under capm, so the capm starts 1 um above
the ring's metal1. The top plates are joined by a metal4 bar under the MIM row, which runs right to
the vcas column. The bottom plates are joined on metal3 across the 1.2 um gaps between units, at
mid-height, and reach Rb through a metal3 tab that drops from the first unit onto a via stack on
Rb's head. A first drawing joined the bottom plates with a metal3 bar under the metal4 bar, which
put another 15 fF across Cb.

The header and the en inverter sit in the column right of Cb. Mhd (ten fingers of W 10) has its
drains on a metal2 strap that runs down the column's left edge to R1's top end, and its sources and
ring go up the same edge to the vdd rail. The inverter is just under the top edge, where en enters
on metal2 between Mip and Min, and enb drops onto Mhd's gate bar. Min's source and ring reach the
vss rail through a metal2 riser of its own along the right edge. vcas leaves the R5 and R6 join on a
4 um metal3 strap along the bottom of the string, which turns down to the port in a column right of
the string. Cb's top-plate bar comes down that column on metal4.

| port | layer | where it leaves | label rectangle, um |
|---|---|---|---|
| en | metal2 | top edge, above the inverter | 106.8, 65.7 to 107.2, 66.2 |
| vdd | metal2 | rail along the top, 2.5 um, from the left edge to x = 106.3 | 0, 63.7 to 2.0, 66.2 |
| vcas | metal3 | bottom edge near the right corner, 4 um wide | 102.0, 0 to 106.0, 0.5 |
| vss | metal2 | rail along the bottom, 3 um, the whole width | 0, 0 to 2.0, 3.0 |

The cell is 114 x 66.2 um. The vdd rail stops 0.5 um short of en so that en can leave through the
top edge on metal2. `signoff run --only drc,lvs,pex` on a configuration that lists the leaf alone
gives cascode_divider.area_um2 = 7546.8 and cascode_divider.wiring_fF = 439.3. Of that wiring,
244 fF lies between vcas and the node between Rb and Cb. Almost all of it is Magic's plate-to-plate
count inside the MIM, which overstates Cb by 4.5 % as in adaptive_bias. The rest is mostly the
bottom plates to vss (51 fF), vdd to vss (31 fF) and vcas to vss (25 fF).

The div_ripple deck at tt, with pa_stage's schematic as the load, gives nearly the same figures with
the extracted divider in place of its schematic. The DC value of vcas is from an operating point
added to a copy of the deck.

| divider | vcas, DC | vcas ripple for 10 mV on vdd at 1 MHz | -3 dB corner of vcas/vdd |
|---|---|---|---|
| schematic | 2.0228 V | 5.515 mV | 2.03 MHz |
| extracted | 2.0233 V | 5.497 mV | 2.00 MHz |

## trim_ladder

The cell is 113 x 124.5 um. The eighteen resistor units stand in one row in the middle of the
bottom half, in one guard ring with a dummy unit at each end, and their vss ends drop onto a 2.2 um
met2 rail along the bottom edge. Above the row run the met2 tracks that chain the units and carry
each leg's source up to the mirror, which fills two rows across the whole width. Over the mirror
are the drain tracks, then the four code switches, then the pins. Sen stands alone at the bottom
right corner beside the ibias pin, and ib reaches it on a met3 riser down the right side. The space
left and right of the resistor row is empty.

The mirror can't be one row, because its 39 fingers of L 4 at the generator's 4.29 um pitch would
be 168 um long. Every device but M0 is therefore split into two halves of equal fingers, one in
each row, and the lower row is the upper one reversed:

| row | from the left (fingers) |
|---|---|
| upper | dummy, Mk (8), Md (4), M3 (4), M2 (2), M1 (1), M0 (1), dummy |
| lower | dummy, dummy, M1 (1), M2 (2), M3 (4), Md (4), Mk (8), dummy |

The halves of Mk, Md, M3, M2 and M1 share one centroid, the middle of the two rows, so a linear
gradient in either direction drops out of their ratios. M0, the LSB, is a single finger. It stays
in the upper row, 46.6 um right of that centroid and 3 um above it, and a dummy takes its place in
the lower row. Each half has its own guard ring, 1 um from the next (entry 35 of
doc/failures.md), and the single-finger dummies have every terminal on vss, so LVS drops them.
Both rows' gate lines run on met1 just inside the rings and are tied to the drain bars of Md's
halves. Sources leave each half downwards and drains upwards to met2 bars outside its ring, and
one met3 riser from each bar reaches the leg's track, passing over the other row where it must.

The resistor row reads, from the left:

    dummy R0 R0 R1 R0 R0 R1 R2 Rk Rd R3 Rk R2 R1 R0 R0 R1 R0 R0 dummy

The units of R0, R1, R2 and Rk pair up symmetrically about the middle of the row, so their
centroids lie exactly there. Rd and R3 have one unit each and take the two middle places, which
leaves Rd's centroid 0.585 um (half the 1.17 um pitch) left of the others and R3's as far right.
A linear gradient g along the row thus leaves every leg's ratio to Rd off by g times 0.585 um,
and R3's by g times 1.17 um. Each leg takes its source at the top head of its first unit, and its
series units are joined at alternate ends: neighbours by met1 across the heads, the others by met2
over the bottom heads or by the link tracks over the top ones. Rd, Rk and R3 end on the ring at the
bottom, and R2, R1 and R0 on the vss track at the top, which joins the rail through a met1 spine
at the left end.

| port | layer | where it leaves | label (um, cell coordinates) |
|---|---|---|---|
| iref | met2 | top | 48.25, 123.5 to 49.45, 124.5 |
| t3 | met2 | top, over S3 | 71.4, 123.5 to 72.6, 124.5 |
| t2 | met2 | top, over S2 | 90.4, 123.5 to 91.6, 124.5 |
| t1 | met2 | top, over S1 | 95.4, 123.5 to 96.6, 124.5 |
| t0 | met2 | top, over S0 | 101.4, 123.5 to 102.6, 124.5 |
| en | met2 | top, right corner | 111.4, 123.5 to 112.6, 124.5 |
| ibias | met2 | bottom, right corner | 110.2, 0 to 111.4, 1.0 |
| vdd | met2 | bottom, left corner (no device) | 1.0, 0 to 2.6, 1.0 |
| vss | met2 | bottom, the rail from x 4.0 to 109.5 | 50.0, 0 to 70.0, 2.2 |

The cell's bounding box is (0.27, 0) to (113.4, 124.5). The area is 14085 um2 and the extracted
wiring 241.6 fF (`trim_ladder.area_um2` and `trim_ladder.wiring_fF` of `signoff run --only
drc,lvs,pex` on a configuration that lists trim_ladder under the core's limits). Most of the
wiring is on iref, 73 fF to vss from the gate lines over the rings, and on ib, 18 fF to vss.

## The macro

### Floor plan

The bottom row holds replica_mirror, flipped left to right so that its ports face right, then six
vertical met4 lanes (vdd, vss, en, ibias, vrep and vcas, 22.3 um in all), then pa_stage, whose
bottom edge stands 3 um above the macro's. cascode_divider stands on the replica, 7 um above it, so
that rfin can pass between the two. adaptive_bias sits above pa_stage with its g pin on pa_stage's
g riser (a 2.8 um met4 jumper), and trim_ladder, also flipped, beside it, so that its ibias and en
face the lanes. A channel 8.1 um high between pa_stage and the top row carries vdd and ibias on met2
and vss on met3 to the ladder. Every tap leaves a leaf's port on met2 (met3 for vrep and vcas) and
drops onto its lane through via2 and via3, so that a tap crosses the other lanes without touching
them. The divider's vcas runs down its lane and along a met2 channel under pa_stage's bottom edge to
pa_stage's vcas pin.

### The replica and the gain device

Both CS rows are the same unit finger (W 3 L 0.15, gates vertical) with a two-finger dummy at each
end, and both lie at y 7.79 to 12.78 um, in line, as the extracted macro's device outlines show. The
replica's row is a mirror image of its leaf, which changes nothing in a row that begins and ends
on a source. The centroids are 159.6 um apart, and the nearest active fingers 136.9 um. Between
them lie the replica's right-hand 28 um, the lanes, and pa_stage's clamp, Rgs and Cin. The cells
allow no less: pa_stage's CS row starts 82.6 um inside its outline.

What that distance costs was estimated by hand from `benches/blocks/cs_drift.sp` (the gain CS row
alone at tt, 1 V on its drain). At 4 mA its gate sits at 0.794 V and gm/Id is 11.8 /V, so each mV
of threshold difference between the two rows moves the trimmed idle by 1.2 %. A linear threshold
gradient of G mV/mm gives 0.16 G mV over the centroid distance, or 0.19 % of idle for every mV/mm.
At a held gate voltage the current rises 0.44 % per kelvin. At +3 dBm the gain device dissipates
about 50 mW. On a thick silicon die (148 W/m K), hemispherical spreading from the arrays (equivalent
radius 27 um) gives them a rise of about 2.0 K and the replica, 162 um from their centre, about
0.33 K. Just after the drive stops the gain device therefore idles about 0.7 % (30 uA) high, until
the die settles. Both offsets are below the trim's step at code 1000 (4.2 % of ibias). The idle
rows model Pelgrom mismatch only and hold neither. Placing the replica's CS fingers inside
pa_stage's row as a dummy-flanked segment would bring the centroids to about 25 um, but it moves
Mcs into pa_stage's netlist and changes both leaves' ports. It was not done here.

### The vcas route

The divider's vcas leaves its bottom right corner on 26.5 um of met3, runs down its lane for 81 um
(met4, 3 um), along 141 um of met2 (1.5 um) under pa_stage and 2.5 um up into pa_stage's vcas pin,
about 250 um in all. Its partial self-inductance, summed over the three straight pieces by the
usual thin-strip formula, is 0.25 nH. The macro's extraction has 48 fF more on vcas than the three
leaves' own extractions, almost all of it this route. `benches/routed.spice` carries both (0.25 nH
and 48 fF), so every bench of `signoff/aucab.toml` sees the drawn route (review R26). The route's
resistance, about 14 ohm mostly in the met2 channel, is left out. It carries no DC, and leaving it
out errs toward less damping.

### Pins and ground

| pin | layer | edge | position (um) |
|---|---|---|---|
| rfin | met5, 2 um | left | y 82.05 to 84.05 |
| rfout | met3 (met4 beside it) | right | y 75.5 to 81.0, the end of pa_stage's d bar |
| vdd | met2 | left | y 79.05 to 80.55, the replica's rail |
| vss | met3, 15 um each | bottom | x 221.4, 241.4 and 296.4 on pa_stage's RF ground strap |
| vss | met2 | left | y 5.8 to 8.0 (the replica's rail) and 87.55 to 90.55 (the divider's) |
| en, t0, t1, t2, t3, iref | met2, 1.2 um | top | x 222.2, 232.2, 238.2, 243.2, 262.2 and 285.35 |

vss is one net (review R27). Every leaf's guard ring taps the same substrate, so a separate CS
ground could not exist. The three bottom pins stand on pa_stage's RF ground strap, so the drain
current leaves the macro through 3 um of met3 and the package's ground inductance starts at the
pins. The left pins tie the replica's and the divider's rails, which also reach pa_stage's strap
through the vss lane. rfin leaves between vdd below it and vss above it.

`make layout` writes the LEF (Magic's `lef write -hide`): the pins, and every other shape as an
obstruction on its layer over the whole outline. The macro uses li1 to met4, and met5 for rfin
alone. Nothing of the SoC may be routed over the macro on any layer. The capacitors' top plates are
met4 and the gain stage's drain bar is met3 and met4, so a line over them couples straight into the
cascode's gate or drain.

### Routes that carry the drain current

The drain current at +10 dBm, 34.0 mA mean and 49.3 mA rms at ff_cold (large bench, first release),
flows through pa_stage's own straps (above) and then through the top level only in the pins. The
limits are the kit's own, as for the straps. Resistance is counted from squares at the kit's sheet
resistance (met3 0.047 ohm a square) and put in series in the macro bench
(`benches/macro_routed.spice`), since the extraction carries capacitance only (review R28).

| route | layer, width | current | limit | ratio | resistance |
|---|---|---|---|---|---|
| vss pins, three in parallel, 3 um from the edge to the strap | met3, 3 x 15 um | 34.0 mA | 306 mA | 9.0 | 3.1 mohm |
| one vss pin alone, if the package joins only one | met3, 15 um | 34.0 mA | 102 mA | 3.0 | 9.4 mohm |
| rfout | the d bar's end, met3 and met4, 5.5 um | 34.0 mA | 74.8 mA | 2.2 | under 5 mohm, not added |
| vdd lane and the channel to the ladder | met4 2 um, met2 1 um | the bias blocks, under 1 mA at idle | 2.8 mA (met2) | over 2.8 | not added |

The vdd pin takes 0.71 mA at idle (idle bench, tt); the adaptive bias raises it under drive. The
lanes are not in the drain current's path.

### rfin's route

rfin first ran on 4 um of met5 at y 53 straight over the replica. The extraction then had 21.7 fF
from rfin to the replica's follower gate fg, under its Cc plate, and the macro bench's least K on
the package at tt fell to 0.051. Removing that capacitance from a copy of the extracted netlist
gave 0.091, and setting rfin's capacitance to vss back to the leaves' own gave 0.116 (macro bench,
tt, extracted). rfin now rises on met5 beside pa_stage's in stub, and runs over the 7 um gap
between the replica and the divider, 2 um wide. That gave 0.093 at tt, with 14.4 fF more from rfin
to vss than the leaves' own (doc/failures.md, entry 73). The leaves' own extractions under the
SPICE level gave 0.145 at tt with the route's earlier estimate of 0.5 nH, and 0.148 with the route
shorted (sp bench, `signoff sim`, development runs), so the top level's wiring still costs about
0.05 of K on the package.

### What the macro's benches add outside the drawing

The macro bench (benches/macro.sp) puts the two networks, the board and the package around the
macro's flat extraction. Of these, only the networks hold kit devices: the MIM capacitors Cs of
match_in and Co of match_out. They sit off the macro, on the board side of rfin and rfout, and are
modelled, not drawn. They are the two devices in signoff's note on the macro configuration,
"decks with kit devices that are in no layout: macro (2)" (CI run of the drawn-macro release).
