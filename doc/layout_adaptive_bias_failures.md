# adaptive_bias layout: design failures

1. **Snake resistors too long in LVS.** R1, R2 and R3 were first drawn as res_high_po snakes whose segments had been
   lengthened by 0.702 um per bend, the shortfall of a test snake (nx 6, l 99). LVS then read R1 at L 100.36
   against 99, R2 at 190.02 against 185 and R3 at 155.04 against 150. Cause: Magic's length for a snake does not
   fall by a fixed amount per bend. It was 2.86 um short at nx 7 and 1.99 um at nx 11, and it alternates by about
   0.5 um with the 5 nm grid parity of l (R1 read 98.75, 99.32, 98.82 and 99.39 um at l 14.59 to 14.605). Fix:
   segment lengths tuned against the extraction (l 14.63, 17.08 and 13.815), which gives 99.03, 185.02 and
   149.985 um. Run: `signoff extract signoff/aucab_core.toml adaptive_bias`.
2. **Metal1 area at Ml's spare gate contact.** KLayout m1.6 and Magic met1.6 flagged Ml's bottom gate contact, a
   0.29 by 0.23 um pad from the generator (0.067 um2 against 0.083) that nothing connects to. Fix: the pad widened
   to 0.6 um in the top cell. Run: `signoff run signoff/aucab_core.toml --only drc,lvs,pex`.
3. **Metal3 area at three via stacks.** m3.6 flagged the stacks from metal1 or metal2 up to metal4 (vc at Cvc, s1 at
   Cs1, g at Rg), where metal3 was only the 0.4 um landing (0.16 um2 against 0.24). Fix: 0.4 by 0.7 um metal3
   pads. Same run.
4. **Via2 too close to the MIM.** The first vss connection put a via2 row along the top edge of the three grounded
   bottom plates, 234 cuts within 0.1 um of the capm (capm.8, via2.4), since a plate extends only 0.2 um beyond
   its capm. Fix: a metal3 strip above each plate's top edge and the via2 row there, over the vss rail. Same run.
5. **Mirror row ends (found on review of the first clean layout).** The row M2, M2r, Mpd, M2r, M2 put both M2
   units at the ends of the common n-well, so only M2 had fingers 1.3 um from the well edge. Well proximity would
   then shift M2 against M2r, which the simulation does not show because the instances carry no well distances.
   Fix: Mpb moved down into the free area on the left and a dummy unit added at each end of the row. LVS drops the
   shorted dummies. Same run.
