# replica_mirror layout: design failures

Each failure met while drawing the cell, with its cause, its fix and the run that showed it. The
runs are `signoff extract` and `signoff run --only drc,lvs,pex` on a local copy of the core's
configuration narrowed to this cell.

1. **Cc extracted as two capacitors.** LVS found two cap_mim_m3_1 groups, one with its top plate on
   an unnamed net. Cause: the generator's 2 x 2 array leaves its two top-plate columns apart, and
   each plate reaches the array's upper edge only through a 0.5 um neck in the middle of the
   column; the met4 connectors of the first cut sat beside the necks and touched nothing. Fix: the
   connectors reach down onto the plates. Run: `signoff extract`, first layout.
2. **HVNTM spacing in the n mirror.** 0.68 um between the HVNTM of neighbouring thick-oxide nfets
   (0.7 required) wherever their rings were shared. Cause: each generated device draws its own
   HVNTM 0.34 um inside its abutment box, so abutted devices come 0.68 um apart. Fix: Mns, Mnd, Mnf
   and Mf 1 um apart, each in its own ring. Run: `signoff run`, KLayout hvntm.2 and Magic.
3. **Via1 enclosure on the source and drain strips.** Magic's via.5a (met1 overlap of via1 in one
   direction) at every strap via. Cause: a via1 is 0.26 um wide and the generated strips 0.23 um,
   so the strip met1 beyond the via is narrower than the via. Fix: a 0.32 um met1 pad under each
   strap via. Run: `signoff run`, Magic.
4. **Via2 enclosure.** KLayout via2.5 and Magic via2.4a at the nb stack and at vias drawn as wide
   as their met3 line. Fix: every via2 0.1 um inside its met3 and met2, with a met2 pad in each
   via1 and via2 stack. Run: `signoff run`.
5. **fg's via stack too close to Cc's bottom plate.** capm.11 (Magic, 1.34 um) and capm.2b_a
   (KLayout, 1.2 um) with the met3 of fg's stack 0.6 um from the bottom plate. Fix: the stack moved
   1.7 um from the array and fg reaches the top plate on met4. Run: `signoff run`.
6. **Met1 spacing and mcon enclosure on the ring ties.** The tie bar along the bottom rings ended
   0.015 um under the generated ring metal, leaving 0.05 um gaps between neighbouring rings' metal
   and too little met1 over the mcon, and the Mcs gate strap came 0.13 um from the last source via.
   Fix: the bar's top edge raised to 3.2 um and the gate strap moved out by 0.06 um. Run:
   `signoff run`, KLayout m1.2, 791_m1.4 and Magic met1.2, met1.4.
