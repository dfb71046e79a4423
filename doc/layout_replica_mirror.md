# replica_mirror layout

![replica_mirror layout](layout_replica_mirror.png)

The p mirror fills the top row in its 12/2 unit finger, one orientation and shared n-well rings,
with the two 21-finger halves of Mpo either side of Mpd and Mpn at the left end, so Mpd sits on
Mpo's centroid and a gradient along the row drops out of the 14:1 ratio. The cascodes Mpdc and Mfd
sit below Mpd beside Cc, and Rb runs down the left edge from the mirror's gate bar (pg) to the ibias
pin. Mcs is drawn as the gain device's CS is (w 3, l 0.15, the generator's default options, gates
vertical), with a tied-off two-finger dummy at each end that shares its guard ring, which is as
close as the generated rings allow. The 25-finger replica CG sits right above it. The n mirror and
the follower share the bottom row 1 um apart, because abutted thick-oxide devices break the 0.7 um
HVNTM spacing. Cc takes the right half as four 24.92 um MIM units, with the bottom plates strapped
onto the vss rail and the two top-plate columns joined on met4 above the array. Sources and drains
are gathered by met2 straps across the fingers and joined by met3 verticals, and the largest
current, the 420 uA from Mpo into top, runs in a 2 um met2 strap with a via on every drain finger.
vdd runs along the top edge and vss along the bottom on met2, ibias and vcas leave on met2 at the
left edge, and vrep leaves on met3 through the bottom edge. The cell is 8493 um2 with 797 fF of
extracted wiring capacitance, and in the loop bench at tt the extracted cell keeps 75.4 deg of phase
margin (76.7 deg on the schematic).
