# pa_stage layout: design failures

Each failure met while drawing pa_stage, with its cause, its fix and the run that showed it.
Simulations are the block benches at tt (one thread), on the extracted netlist unless a line says
otherwise.

1. **Rgs at L 0.5 failed Magic's DRC.** One `xhrpoly resistor width < 0.35um (P+ poly.1a)` error in
   Rgs, from Magic only; KLayout passed it. Cause: at L 0.5 the kit's res_high_po generator leaves
   0.34 um of resistor body between the two contact heads (every width fails the same way, L 0.51
   passes). Fix: Rgs at L 0.51 in the schematic and the layout, 101.6 instead of 101.1 ohm at tt.
   Run: `signoff run signoff/aucab_core.toml --only drc,lvs,pex`, first cut.
2. **Wide-metal spacing on met2 and met3.** The 3.3 um x strap stood 0.24 um from the CG source
   straps (0.28 um needed for met2 wider than 3 um), and the 3.6 um x bus 0.33 um from the CS gate
   rungs (0.4 um needed on met3). Fix: the strap's edge moved 0.1 um away and the bus moved 0.1 um
   up. Run: the same, first cut.
3. **met3 enclosure of via2 on the buses.** 402 KLayout and 6 Magic errors along bus edges, down to
   0.025 um of enclosure. Cause: Magic places via2 cuts on a global grid, so painting the via over
   the whole bus left cuts next to its edge. Fix: via2 painted 0.1 um inside the met2 and met3 of
   every bus. Run: the same, second cut.
4. **S22 above 1 from drain-to-source coupling in the CG.** With 129 fF between d and x, least K
   over 0.5 to 10 GHz was -6.2 (schematic 1.74) and |S22| passed 1 at 4.5 GHz. Cause: the CG's gate
   is AC ground, so a capacitance from its drain to its source, with the source's own capacitance,
   gives the drain a negative conductance. Replacing only that capacitance in the netlist gave
   least K 1.82 at 40 fF, 0.38 at 60 fF and -1.71 at 80 fF. The coupling comes from the drain and
   source stripes side by side in every finger (li, met1 and met2). Fix: via runs only at the end
   where each strap leaves (129 fF, from 192 fF in the first cut), the CG's drain and source met1
   at opposite ends of the finger (generator options viasrc and viadrn anchored, 74 fF, least K
   -1.1), and li over every CG gate, tied to its pads, between the drain and source li (29 fF,
   least K 1.84). The screen moves the coupling to vcas, which adds to the drain's capacitance
   (0.70 pF drawn, 0.49 pF in the schematic). Run: `benches/blocks/pa_sp.sp` on each extraction.
5. **Gain 0.7 to 1.3 dB under the schematic (not fixed).** 12.20 against 13.31 dB at tt, 10.59
   against 11.93 dB at ss_hot, 13.84 against 14.55 dB at ff_cold. Cause: 37 fF from the CS gate to
   vss and 14 fF to x, most of it from the li and met1 source and drain stripes beside each poly
   finger of the kit's unit device, which the transistor model does not carry. With the gate
   straps still over the guard ring (44 and 17 fF), zeroing these two in the netlist brought back
   0.7 and 0.6 dB, and retuning match_in's Cs and Lin 0.2 dB at most; retuning match_out's choke
   brings back nothing. Keeping the straps on the pad rows saved 9 fF. The unit finger must stay
   the replica's, so the rest is a matter for the input network or the stage's gain. Runs:
   `benches/blocks/pa_sp.sp` at tt, ff_cold, ss_hot, ss_cold and ff_hot.
