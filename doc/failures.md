# Design failures

Each design failure met, with its cause, its fix and the run that showed it. Figures are from the
schematic (xschem netlists with estimated wire loads, ngspice-45, one thread) unless a line says
otherwise. Runs named "development" were block benches in a designer's run folder that were not
kept; the kept block benches are in `benches/blocks/`.

## pa_stage, networks, cascode_divider

1. **Two-port taken on a silent transient operating point.** The networks were first designed from
   a wrong two-port: K was 1.29 by the Python cascade but 0.99 in the full `.sp`, because the
   operating point showed 27 mA instead of 4 mA. Cause: node `in` floated between two DC-blocking
   capacitors; gmin and source stepping failed and ngspice fell back to a transient operating point
   (its log says "Transient op started"). Fix: 1 Gohm from `in` to ground in the two-port deck
   (`twoport()` in `benches/sweeps/loadline.py`). Run: development comparison deck, tt.
2. **K below 1 with strong shunt feedback.** With Rf about 1.2 kohm and no gate resistor, K was
   0.97 at tt (7.1 GHz), 0.93 at ff_cold (9.3 GHz), 0.90 at ff_hot (8.0 GHz). Cause: the shunt
   feedback turns regenerative where the stage lags by more than 90 deg (hand analysis). Fix: Rf
   3.0 kohm plus a 100 ohm series gate resistor Rgs; least K 1.49 at ff_cold. Run:
   `benches/blocks/pa_sp.sp` at the five corners.
3. **Too little headroom for the CS at vcas = 0.60 VDD (R4).** The CS drain kept 0.292 V at the
   50 mA peak at ss_cold, under the 0.3 V of R4. Fix: vcas = 8/13 VDD (0.328 V). Run:
   `make vcas` (benches/sweeps/vcas.py), doc/sweeps.md.
4. **The ideal-vcas sweep under-read the CS drain's peak at ff_hot.** 1.49 V in the sweep against
   1.68 V with the real divider. Cause: 100 ns runs are shorter than the divider's settling, and an
   ideal vcas hides its ripple (0.2 V at +10 dBm) and the pumping of its mean through 42 kohm.
   Fix: stress figures come from 1.5 us runs with the divider in place. Run: `benches/blocks/pa_cw.sp`.
5. **Compression at ss_hot rests on the adaptive bias.** With the gate held at its idle voltage,
   compression at ss_hot is 1.16 dB (over the 1 dB limit); with a constant rise of 25, 50, 80 mV it
   is 0.78, 0.41, -0.09 dB. Cause: gm falls at 85 C and 3.0 V while the load line is set for PAE.
   Fix: none in pa_stage; the adaptive bias supplies the rise (see the large bench at ss_hot).
6. **Gate stress (R3) above +3 dBm available.** The CS device's |Vgs| passes 1.8 V just above
   +3 dBm at every corner and reaches 2.7 to 3.2 V at +10 dBm; |Vgd| crosses 1.8 V between +3 and
   +6 dBm. Cause: the input is matched and linear, so nothing bounds the gate swing. Not fixed:
   the datasheet states +3 dBm as the absolute-maximum input, and the rows stay in
   signoff/pending (a limiter at the gate is the candidate fix).

## adaptive_bias

7. **M1 as a source follower with its drain at vrep (first topology).** The rise was 1.6 mV at
   0.52 V peak at g and 19 mV at 0.72 V. Cause: the follower needs about 0.7 V of gate-to-source
   swing at its peak (threshold plus body effect) and went into triode near the vrep clamp. Fix: M1
   as a common-source stage biased from 0.65 vrep, feeding a p-mirror (34 mV at 0.52 V).
   Development runs, tt.
8. **Hold capacitor removed from the follower's output (same first topology).** The top rise fell
   from 62 to 31 mV. Cause: gate-source coupling dragged the node down with the gate. The topology
   was replaced (entry 7). Development run, tt.
9. **Cold corners turned on late.** With M1's gate at 0.556 vrep, ss_cold gave 17 mV of rise at
   0.52 V against 48 mV at ff_hot. Cause: the subthreshold detection threshold moves with
   temperature. Fix: M1's gate at 0.65 vrep (43 mV at ss_cold), and entry 10. Development runs.
10. **The limiting device Ml capped M1's peaks instead of its mean.** At ss_cold the rise was 183 mV
    at 1.2 V peak but 43 mV at 0.5 V. Fix: Cs1 (0.5 pF) on Ml's drain, so it caps the mean current
    (67 mV at 0.5 V, 146 mV at 1.2 V). Development runs, ss_cold.
11. **The cascode gate vc sagged under drive.** At ff_hot it fell from 1.75 to 1.15 V and M1's
    drain dropped to 0.14 V. Cause: Mc's gate coupling into a node fed by about 2 uA. Fix: Cvc
    (0.5 pF) on vc (1.59 to 1.65 V). Development runs, ff_hot.
12. **Return mirror mismatch halved the rise.** Push minus return had 13 % sigma at 100 uA with
    Mnd/Mno at W 3 L 0.15 and the p-devices at L 0.5 (12 mismatch draws); one tt draw pulled
    16.7 uA from vrep and halved the rise. Fix: Mnd/Mno at W 6 L 1, p-devices at L 1 (3.8 % sigma);
    RA 1.8 to 2.0 kohm and R3 100 to 150 kohm restored the rise that the longer devices cost
    (ff_cold 62.9 mV at 0.5 V). Development runs, tt mismatch and ff_cold.
13. **Settling of g's mean misses the 50 ns budget target.** 177 to 287 ns (90 % of a drive step)
    at the five corners. Cause: g's bias node carries Cin (3.6 pF in pa_stage; 10 pF in the block
    bench) and the CS gate, charged through Rg (4 kohm), RA (2 kohm) and the follower's output; the
    block's own nodes settle in about 5 ns. Not fixed: the budget line is a target, not a row; the
    function and large benches give each drive step 50 ns to settle, and their figures are taken
    after it. Run: `benches/blocks/ab_drive.sp` at the five corners (10 pF Cin).

## replica_mirror, trim_ladder

14. **Vds gap of about 50 mV in the planned replica (R2).** Cause: the replica CG's drain sat at the
    follower's gate, about 1.5 V, against the supply on the gain CG; DIBL of about 26 mV/V at
    L 0.5 moved the CG's source. Fix: a folded cascode puts the replica CG's drain 0.47 V under
    vdd, so it follows the supply as the gain CG's drain does. Run: a DC sweep of the CG's drain, tt.
15. **p-mirror 5.6 % short and drifting -1.0 % / +0.6 % over temperature.** Cause: the output
    device's Vsd (0.36 to 0.47 V) against 1.3 V on the diode side. Fix: a cascode (Mpdc) on the
    diode side at the density of the fold device; 419.9 uA out of 420, drift within 0.2 %. Run:
    development idle deck, tt at 27, -40, 85 C.
16. **Phase margin collapsed with capacitance straight on vrep.** 62 deg with 1 pF, 43 deg with
    3 pF, 21 deg with 10 pF (tt). Cause: the follower's output resistance with the load makes a pole
    below the loop's 50 MHz unity gain. Fix: Riso (0.5 kohm) between the follower and the vrep pin
    (at 1 kohm it cost 10.8 mV of vrep shift per 10 uA pushed in). Run: `benches/blocks/rm_loop.sp`
    with extra vrep load, and `benches/blocks/rm_inject.sp`.
17. **Vds gap near the 20 mV row with an exact 1/10 replica CG.** -10.5 mV nominal, -17.2 mV at
    ff_hot code 1111, -18.5 mV on one mismatch draw at 85 C 3.6 V, from residual DIBL and CG
    mismatch. Fix: one finger more than a tenth of the gain CG (25 for its 240). Runs:
    `benches/blocks/rm_drift.sp`, `rm_codes.sp` at tt, ss and ff and mismatch seeds 1 to 5.

## Integration

18. **The replica's CG was a tenth of an 80-finger CG after the gain CG grew to 240 fingers.** The
    first whole-amplifier idle runs read a Vds gap of 68 to 100 mV (tt, ss_cold, ff_cold, ff_hot).
    Cause: the two blocks were sized in parallel; the replica followed the first plan. Fix: replica
    CG of 25 fingers (240/10 + 1); gap 6 to 11 mV at the same points. Run: `benches/idle.py` on the
    simulated tester, tt, ss_cold, ff_cold, ff_hot.
19. **Raising IREF could not reach the bias that drive raises at the slow corners.** The first
    driven-bias stability run (sp bench) raised the bench's IREF until the CS gate's DC equalled its
    mean at the 12 dBm point; at ss_cold and ss_hot it failed: at ss_cold the gate stopped at
    0.93 V with IREF anywhere from 30 to 320 uA, short of the 0.942 V needed. Cause: the trim
    ladder and the replica's p-mirror run out of headroom at about twice their idle current at
    3.0 V; in the product IREF is fixed at 10 uA, so this limits only the bench's method. Fix: the
    bench forces the adaptive bias's drive current into vg1 instead (doc/design.md), which is also
    closer to the driven state. Run: the first whole signoff run, sp bench at ss_cold and ss_hot,
    and a sweep of IREF at ss_cold in one libngspice session.
20. **The function bench read the gate's mean before it had settled.** Its RF-on window started
    160 ns after the RF came on; at ss_hot and ss_cold the gate's mean was still rising (3.0 and
    2.5 mV between the last two 20 ns windows); at ss_hot it read 956.2 mV against the 962.0 mV it
    settles to, so the rise read 6 mV low. Cause: the gate's bias node settles with
    about 65 ns and a slower tail (entry 13). Fix: the window starts 380 ns after the RF, where the
    mean moves less than 0.1 mV in 20 ns. Run: function bench at the five corners, the gate's mean
    in 20 ns windows from the RF's start.

## Gate stress: three attempts at a limiter (R3, R17)

Baseline, the first cut with no limiter, drive to +10 dBm available (large bench, schematic): CS
peak |Vgs| 2.954 V and |Vgd| 2.793 V, M1 |Vgs| 2.341 V and |Vgd| 2.488 V, all at ss_cold; every
stress within its rating up to +2 dBm at ss_cold. Each attempt below was a copy of pa_stage's
netlist with the limiter added, run in the large bench at ss_cold and ff_hot (the corners where the
gate sits highest and where the clamp's threshold is lowest).

21. **Attempt 1: a small AC-coupled clamp at g.** Two diode-connected nfet_01v8 (W 12 nf 4 each),
    anti-parallel from a node k to vss, k coupled to g by a 1.8 pF MIM (30 x 30). The coupling lets
    the clamp follow the gate's mean as the adaptive bias raises it, so it limits the swing and not
    the bias. ss_cold: CS |Vgs| 2.308 V, |Vgd| 2.134 V, M1 1.425 and 1.654 V, safe to +3 dBm.
    ff_hot: 2.017 and 1.947 V, safe to +7 dBm. No locked row moved (PAE 30.42 % at ss_cold, 27.02 %
    at ff_hot; compression -1.14 and -1.26 dB). Cause of the miss: the devices were too narrow to
    sink the 5 to 10 mA that the source drives into a clamped gate at +10 dBm.
22. **Attempt 2: the same clamp four times wider (W 48 nf 16 each).** ss_cold: CS |Vgs| 2.053 V,
    |Vgd| 1.867 V, M1 1.131 and 1.430 V, safe to +5 dBm. At the five corners the CS |Vgs| is 1.80
    (ff_hot) to 2.05 V (ss_cold), the CS |Vgd| is within 1.8 V except at ss_cold, and M1 holds
    1.8 V everywhere (1.17 and 1.43 V at most). Cost: small-signal gain at ss_hot 11.28 dB against
    11.72 dB (sp bench), the adaptive rise at ff_cold 58.2 mV against 64.4 mV, Pout at +3 dBm at
    ss_hot 13.01 dBm against 13.55 dBm; K and the other rows unchanged within 0.01. Cause of the
    remaining miss: at ss_cold the diode-connected devices' threshold is about 0.7 V and the gate's
    mean reaches 1.02 V at +10 dBm, so the swing may only be 0.78 V; four times the width bought
    0.26 V, and another factor of four would cost about as much gain again, which the gain row
    cannot spare after extraction.
23. **Attempt 3: the clamp on the CS device's own gate gi, behind Rgs, with 3.6 pF coupling.** The
    100 ohm of Rgs was meant to help the clamp. ss_cold: CS |Vgs| 2.061 V and |Vgd| 1.871 V (no
    better), M1 1.824 and 2.004 V (worse, because g now swings freely), small-signal gain 12.08 dB
    against 13.57 dB; ff_hot 1.776 and 1.634 V, gain 11.65 dB against 12.83 dB. Cause: the clamp's
    capacitance sits on the CS gate itself, where the stage's gain and match are most sensitive.
    Rejected.

A gate of lower impedance alone was ruled out by hand: to keep the swing near 0.8 V at +10 dBm
with a linear input, the gate's parallel resistance would have to fall from about 347 ohm to about
30 ohm, about 10 dB less gain against the 1.7 dB that the gain row has left at ss_hot.

Attempt 2 is kept in pa_stage (Ccl, Mcp, Mcn). The CS rows cs_vgs_peak and cs_vgd_peak stay
pending with its figures; M1's rows are met. On the schematic the absolute-maximum input rose from
+2 to +5 dBm. On the extracted core, with match_in retuned (entry 40), more of the source's power
reaches the gate and it is +3 dBm (ss_cold): the function rows' +3 dBm lies at the absolute maximum,
not above it (row stress_safe).

## Layout: pa_stage

24. **Rgs at L 0.5 failed Magic's DRC.** One `xhrpoly resistor width < 0.35um (P+ poly.1a)` error in
   Rgs, from Magic only; KLayout passed it. Cause: at L 0.5 the kit's res_high_po generator leaves
   0.34 um of resistor body between the two contact heads (every width fails the same way, L 0.51
   passes). Fix: Rgs at L 0.51 in the schematic and the layout, 101.6 instead of 101.1 ohm at tt.
   Run: `signoff run signoff/aucab_core.toml --only drc,lvs,pex`, first cut.
25. **Wide-metal spacing on met2 and met3.** The 3.3 um x strap stood 0.24 um from the CG source
   straps (0.28 um needed for met2 wider than 3 um), and the 3.6 um x bus 0.33 um from the CS gate
   rungs (0.4 um needed on met3). Fix: the strap's edge moved 0.1 um away and the bus moved 0.1 um
   up. Run: the same, first cut.
26. **met3 enclosure of via2 on the buses.** 402 KLayout and 6 Magic errors along bus edges, down to
   0.025 um of enclosure. Cause: Magic places via2 cuts on a global grid, so painting the via over
   the whole bus left cuts next to its edge. Fix: via2 painted 0.1 um inside the met2 and met3 of
   every bus. Run: the same, second cut.
27. **S22 above 1 from drain-to-source coupling in the CG.** With 129 fF between d and x, least K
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
28. **Gain 0.7 to 1.3 dB under the schematic (not fixed in the layout; entry 40 wins it back in the networks).** 12.20 against 13.31 dB at tt, 10.59
   against 11.93 dB at ss_hot, 13.84 against 14.55 dB at ff_cold. Cause: 37 fF from the CS gate to
   vss and 14 fF to x, most of it from the li and met1 source and drain stripes beside each poly
   finger of the kit's unit device, which the transistor model does not carry. With the gate
   straps still over the guard ring (44 and 17 fF), zeroing these two in the netlist brought back
   0.7 and 0.6 dB, and retuning match_in's Cs and Lin 0.2 dB at most; retuning match_out's choke
   brings back nothing. Keeping the straps on the pad rows saved 9 fF. The unit finger must stay
   the replica's, so the rest is a matter for the input network or the stage's gain. Runs:
   `benches/blocks/pa_sp.sp` at tt, ff_cold, ss_hot, ss_cold and ff_hot.

## Layout: adaptive_bias

29. **Snake resistors too long in LVS.** R1, R2 and R3 were first drawn as res_high_po snakes whose segments had been
   lengthened by 0.702 um per bend, the shortfall of a test snake (nx 6, l 99). LVS then read R1 at L 100.36
   against 99, R2 at 190.02 against 185 and R3 at 155.04 against 150. Cause: Magic's length for a snake does not
   fall by a fixed amount per bend. It was 2.86 um short at nx 7 and 1.99 um at nx 11, and it alternates by about
   0.5 um with the 5 nm grid parity of l (R1 read 98.75, 99.32, 98.82 and 99.39 um at l 14.59 to 14.605). Fix:
   segment lengths tuned against the extraction (l 14.63, 17.08 and 13.815), which gives 99.03, 185.02 and
   149.985 um. Run: `signoff extract signoff/aucab_core.toml adaptive_bias`.
30. **Metal1 area at Ml's spare gate contact.** KLayout m1.6 and Magic met1.6 flagged Ml's bottom gate contact, a
   0.29 by 0.23 um pad from the generator (0.067 um2 against 0.083) that nothing connects to. Fix: the pad widened
   to 0.6 um in the top cell. Run: `signoff run signoff/aucab_core.toml --only drc,lvs,pex`.
31. **Metal3 area at three via stacks.** m3.6 flagged the stacks from metal1 or metal2 up to metal4 (vc at Cvc, s1 at
   Cs1, g at Rg), where metal3 was only the 0.4 um landing (0.16 um2 against 0.24). Fix: 0.4 by 0.7 um metal3
   pads. Same run.
32. **Via2 too close to the MIM.** The first vss connection put a via2 row along the top edge of the three grounded
   bottom plates, 234 cuts within 0.1 um of the capm (capm.8, via2.4), since a plate extends only 0.2 um beyond
   its capm. Fix: a metal3 strip above each plate's top edge and the via2 row there, over the vss rail. Same run.
33. **Mirror row ends (found on review of the first clean layout).** The row M2, M2r, Mpd, M2r, M2 put both M2
   units at the ends of the common n-well, so only M2 had fingers 1.3 um from the well edge. Well proximity would
   then shift M2 against M2r, which the simulation does not show because the instances carry no well distances.
   Fix: Mpb moved down into the free area on the left and a dummy unit added at each end of the row. LVS drops the
   shorted dummies. Same run.

## Layout: replica_mirror

34. **Cc extracted as two capacitors.** LVS found two cap_mim_m3_1 groups, one with its top plate on
   an unnamed net. Cause: the generator's 2 x 2 array leaves its two top-plate columns apart, and
   each plate reaches the array's upper edge only through a 0.5 um neck in the middle of the
   column; the met4 connectors of the first cut sat beside the necks and touched nothing. Fix: the
   connectors reach down onto the plates. Run: `signoff extract`, first layout.
35. **HVNTM spacing in the n mirror.** 0.68 um between the HVNTM of neighbouring thick-oxide nfets
   (0.7 required) wherever their rings were shared. Cause: each generated device draws its own
   HVNTM 0.34 um inside its abutment box, so abutted devices come 0.68 um apart. Fix: Mns, Mnd, Mnf
   and Mf 1 um apart, each in its own ring. Run: `signoff run`, KLayout hvntm.2 and Magic.
36. **Via1 enclosure on the source and drain strips.** Magic's via.5a (met1 overlap of via1 in one
   direction) at every strap via. Cause: a via1 is 0.26 um wide and the generated strips 0.23 um,
   so the strip met1 beyond the via is narrower than the via. Fix: a 0.32 um met1 pad under each
   strap via. Run: `signoff run`, Magic.
37. **Via2 enclosure.** KLayout via2.5 and Magic via2.4a at the nb stack and at vias drawn as wide
   as their met3 line. Fix: every via2 0.1 um inside its met3 and met2, with a met2 pad in each
   via1 and via2 stack. Run: `signoff run`.
38. **fg's via stack too close to Cc's bottom plate.** capm.11 (Magic, 1.34 um) and capm.2b_a
   (KLayout, 1.2 um) with the met3 of fg's stack 0.6 um from the bottom plate. Fix: the stack moved
   1.7 um from the array and fg reaches the top plate on met4. Run: `signoff run`.
39. **Met1 spacing and mcon enclosure on the ring ties.** The tie bar along the bottom rings ended
   0.015 um under the generated ring metal, leaving 0.05 um gaps between neighbouring rings' metal
   and too little met1 over the mcon, and the Mcs gate strap came 0.13 um from the last source via.
   Fix: the bar's top edge raised to 3.2 um and the gate strap moved out by 0.06 um. Run:
   `signoff run`, KLayout m1.2, 791_m1.4 and Magic met1.2, met1.4.

## Integration of the extracted core

40. **Gain at ss_hot fell to 9.6 dB once the core was drawn and clamped.** Whole amplifier, sp bench
    at ss_hot, extracted leaves with their fingers merged: 10.28 dB without the clamp (11.72 dB on
    the schematic), 9.60 dB with it, against the 10 dB row. Cause: the drawn stage's parasitics
    (entry 28) and the clamp's loading of g detuned match_in, which was designed on the schematic,
    and the drain capacitance grew from 0.46 to 0.57 pF. Fix: Rgs halved to 50 ohm (10.71 dB), then
    both networks retuned to the extracted core (about 12.1 dB at ss_hot and 13.6 dB at tt in the
    core bench). Runs: sp bench at ss_hot on copies of the project with a hand-made extraction of
    the clamp; core bench swept over match_in's Cs and Lin and the choke at tt and ss_hot.

## Layout: gate clamp

41. **via4 on the MIM top plates broke their contacts.** The first met5 bridge from g to Ccl's top
    plate had its via4 pads over both MIMs, and Magic reported 6 of 'MiM cap contact width < 0.32um
    (via3.1 + 2 * via3.4)' at the pad edges (KLayout passed). Cause: Magic's MIM contact is the via3
    layer over the cap, and painting via4 on it cuts it into slivers. Fix: both via4 pads moved off
    the MIMs, one on a met4 tab in the 2 um gap between Ccl and Cin, the other in the gap between
    Cin's two units. Run: `signoff run signoff/aucab_core.toml --only drc,lvs,pex`.
42. **The met5 bridge was 1.58 um wide where it met the tab.** 2 KLayout (m5.1) and 5 Magic
    (met5.1) errors. Cause: the bridge was drawn as a vertical and a horizontal piece, and the
    vertical one was 0.02 um under the 1.6 um minimum. Fix: one met5 rectangle 3.2 um high over both
    pads. Run: `signoff run signoff/aucab_core.toml --only drc`.

## Integration of the extracted core, continued

43. **The whole amplifier's benches timed out on the extraction.** The sp bench at ss_hot had not
    finished after 10 minutes (signoff's time-out), against about 2 minutes on the schematic.
    Cause: Magic writes every finger as its own device, so pa_stage alone became 324 transistors
    and the core about 200 instances in place of about 60; a 60 ns piece of the drive deck took
    13.3 s against 3.8 s. Fix: `make extracted` merges fingers that share nets, length and finger
    width (`benches/merged.py`), keeping every capacitance; the piece then took 4.9 s and the whole
    run of both configurations 4.8 minutes on 8 cores. Runs: signoff sim sp at ss_hot, and the
    drive deck alone in three netlist versions.

## Behavioural model

44. **A plain Rapp transfer missed the 12 dBm point by up to 0.66 dB.** Gain, saturation and
    smoothness alone, fitted to the large bench's staircases of the extracted core (the final run
    of the drawn core, trimmed code, five corners), left residuals of 0.28 to 0.66 dB at the drive
    steps either side of the 12 dBm point at four of the five corners (0.2 to 0.4 dB rms over the
    sweep). Cause: the adaptive bias raises the gain by up to 1.4 dB before the stage saturates,
    and a Rapp curve can only fall. Fix: a cubic expansion term, u = G x (1 + E x^2), ahead of the
    saturation; the residuals near the point fell to 0.19 dB at most, and model_agreement is met
    at every corner. Run: `model/fit.py` on those staircases (development).
45. **The supply term with a fixed join was 11 to 13 % off at low drive.** The first form,
    i = sqrt(Iq^2 + (kB y)^2), has one free parameter, and its Pdc missed the large bench's by up
    to 13 % (ss_cold, -10 dBm). Cause: the transistors leave the idle current later and more
    sharply than that form does. Fix: the knee n, i = Iq (1 + (kB |y| / Iq)^n)^(1/n); 6 % at most.
    Run: the same staircases (development).
46. **Smoothness held at the trimmed code put the model 0.92 dB off at code 0000.** The first bench
    scaled G, E, Vsat and kB with the idle current and held p and n, and at tt the model missed the
    far code's 12 dBm point by 0.92 dB: p was 2.13 at code 1000 and 1.20 at code 0000. Fix: p - 1/2
    and n - 1 follow the idle current as well; the far code's error fell to 0.008 dB. Run: `signoff
    sim signoff/aucab.toml model --corner tt`.
47. **A fit that ended on its bound stopped the bench.** Under the planted fault of the cascode's
    divider tap, the ss_cold staircases were fitted best with the smoothness on its bound, p = 1/2,
    at both codes, and the scaling exponent of p - 1/2 divided zero by zero. Fix: the distance to
    the bound is floored at 1e-6 before the exponent is taken. Run: `signoff sim signoff/aucab.toml
    model --corner ss_cold` on a copy of the project with the fault's patch applied.
48. **The model bench stopped when the output never reached 12 dBm.** With the cascode's divider
    tap fault applied, the transistors' output peaked at 2.3 to 8.8 dBm, and the bench exited with
    an error at the missing 12 dBm point, which signoff counts as a failed run and not as a caught
    fault. Cause: every figure needed the 12 dBm point. Fix: an output that never reaches 12 dBm is
    a measured outcome; the figures that need the point are left out with a note, the others
    (gain, Pout from +3 dBm) are printed, and row model_function on the model's Pout from +3 dBm
    catches the fault. Run: `signoff sim signoff/aucab.toml model` at tt, ss_cold and ss_hot on a
    copy of the project with the patch applied.
49. **The sweep table could print "none" for the wrong reason.** The first table of `make
    model-sweeps` turned any error of the 12 dBm point, OP1dB or PAE at 6 dBm into "none", so a
    staircase too coarse around the point would have read as a point never reached. Fix: the
    sweep and the bench share one function, which leaves a figure out only when the output never
    reaches its point (or the gain never falls 1 dB) and raises otherwise. Found in a read of the
    change; the recorded table was unchanged, checked by regenerating it from the same run's
    records (two last digits differ there, from the records' six significant figures).

## The drawn core made robust

50. **The cascode's gate rang with its route to the divider (R20).** Every bench tied pa_stage's
    vcas pin straight to the divider's MIM, an ideal RF ground. With a series inductance between
    them, the route that the macro will have, the sp deck at ff_cold (trimmed code 1001, the
    extracted core of the time, the inductance and any added R and C ideal) gave:

    | route | least K, 0.5 to 20 GHz | where K is below 1 | greatest abs(S22) |
    |---|---|---|---|
    | none | 1.585 (2.65 GHz) | nowhere | 0.999 |
    | 0.1 nH | -4.93 (10.35 GHz) | 6.9 to 14.1 GHz | 1.027 |
    | 0.5 nH | -2.30 (5.5 GHz) | 3.4 to 7.0 GHz | 1.143 |

    Cause: above the route's resonance with the MIM the CG gate sees an inductance, and a common
    gate with an inductive gate shows a negative resistance at its drain. A small local bypass
    rings with the route instead: 2 pF at the gate with 3 ohm in the route gave K 0.22 at 1 nH, and
    2 to 5 pF with 2 to 5 ohm in series with the bypass itself left K between -2.1 and 1.4 for
    routes of 0.1 to 1 nH. Fix: a local 10.9 pF bypass Cvb straight on the CG gate bus, and the
    100 ohm Rv between the vcas pin and that bus, in series with the route, so that the route's
    path is damped and the gate no longer sees it (least K 1.58 to 1.59 for 0 to 2 nH, gain within
    0.01 dB; same runs). Drawn (pa_stage with Cvb and Rv as extracted, the same deck and code),
    least K at ff_cold is 1.599 to 1.601 for routes of 0 to 2 nH and abs(S22) stays at 0.999. K
    against frequency at ff_cold, before and after:

    | route | 1 GHz | 2.5 | 4 | 5.5 | 7 | 8.5 | 10 | 12.5 | 15 | 17.5 | 20 |
    |---|---|---|---|---|---|---|---|---|---|---|---|
    | before, 0.1 nH | 2.34 | 1.56 | 1.55 | 1.50 | 0.92 | -1.51 | -4.82 | -2.59 | 3.78 | 11.75 | 19.00 |
    | before, 0.5 nH | 2.33 | 1.43 | 0.21 | -2.30 | 0.85 | 8.61 | 12.14 | 17.28 | 22.88 | 28.39 | 33.44 |
    | after, 0.1 nH | 2.35 | 1.60 | 1.73 | 2.10 | 2.72 | 3.65 | 4.94 | 7.99 | 12.33 | 18.14 | 25.55 |
    | after, 0.5 nH | 2.35 | 1.60 | 1.73 | 2.10 | 2.73 | 3.65 | 4.94 | 7.98 | 12.31 | 18.10 | 25.48 |

    Runs: development decks on copies of the sp deck at ff_cold and ss_hot (before: the extracted
    core before this change; after: `make extracted` on the redrawn pa_stage, with the
    divider of the time). The sp bench now holds it at every corner (row stability_k_route).

## Layout: pa_stage, the cascode's own ground and the current in the straps

51. **The first cut's straps were past the kit's current limits at +10 dBm (R23).** The large bench
    on the extraction with Cvb drew 34.2 mA average at +10 dBm (ff_cold; 30.3 mA at ff_hot). Each CS
    finger strip, 0.26 um of met2, then carried 0.86 mA against its 0.73 mA (ratio 0.85), its four
    via1 cuts 1.36 times under their limit, the 4 um met3 d strap 27.4 mA against 27.2 mA, and the
    first x bus and the x strap 1.23 and 1.33 times under theirs. Cause: the straps were sized for a
    20 mA budget. Fix: the table in doc/layout.md (every strap 1.5 times or more under its limit).
    Runs: `signoff sim signoff/aucab.toml large --corner ff_cold` and `--corner ff_hot`, the drain
    current from large.raw.
52. **Cvb's plate too close to other met3.** KLayout capm.2b_a (1.2 um) and Magic capm.11 (1.34 um
    from the MIM) at the cg bus's met3, 0.46 um from Cvb's bottom plate, and at Rf's f stack, 1.13 um
    from Cf's plate once Cf stood above the rows. Fix: the bus's met3 stops 1.46 um short of the
    plate (met4 alone reaches the top plate), and Cf moved up 0.2 um. Run: `signoff run
    signoff/aucab_core.toml --only drc,lvs,pex`.
53. **A wider d strap and a cg bus close to it raised d to cg.** With the bus 2.8 um from a 4 um d
    strap the extraction had 171.7 fF from d to cg, and a 6 um strap 174.9 fF, against 170.5 fF from
    d to vcas in the first cut. Fix: the strap stays 4 um beside the rows, takes met4 only from the
    second d bus up, and the bus stands 6.8 um clear (170.7 fF). Runs: `signoff extract
    benches/extraction.toml pa_stage` on each variant.
54. **met4 on every bus raised the drain's couplings.** Met2 to met4 on all six buses took d to x
    from 29.6 to 33.5 fF and d to cg by 3.5 fF, since met4's fringe reaches the gate straps and the
    strips of the other kind in the rows. Fix: met4 only on the first x bus and the x strap; the
    inner buses keep 1.5 times margin on met2 and met3. Same runs.
55. **Via3 cut into slivers where a via3 field met the buses' stacked via2 and via3.** 558 KLayout
    via3.1 and 4458 via3.2 errors along the d buses. Cause: Magic cuts a stacked field and a lone
    via3 field on different grids, and where the two fields touched (the d buses' ends inside the d
    strap) both grids were written. Fix: the d strap's via3 fields keep 0.4 um from the buses'.
    Run: `signoff run signoff/aucab_core.toml --only drc,lvs`.
56. **Wide CS strips too close by the buses.** Magic met2.3a (0.28 um beside wide metal) at 128
    places, where 0.7 um strips stood 0.26 um apart as they met the first x bus and the RF ground
    strap. Fix: strips 0.68 um wide, narrowed on one side only beside a gate via stack. Same run.
57. **Via1 runs of six cuts failed Magic's via1 enclosure.** Magic via.5a at the corners of every
    run: runs 1.86 um long, which Magic fills with end cuts 0.055 um from the ends. Fix: runs of
    1.92 um (six 0.32 um pitches), which Magic fills with the end cuts 0.085 um in, as in the first
    cut's four-cut runs. Same run.
58. **d strap met4 too close to Cf's bottom-plate contact.** KLayout m4.5ab and Magic met4.5b (0.4 um
    beside met4 wider than 3 um) where the strap's met4 came 0.02 and 0.38 um from the contact. Fix:
    the strap's met4 keeps 0.42 um from it. Same run.
59. **A loop in the layout script overwrote the proc's origins.** LVS found in shorted to g and to
    vss, and KLayout found poly and licon errors over the CS row: the CS strip loop set `right` (the
    cell's right edge) and `y1` (the first CG row), so the d bar and Cvb's met4 were drawn back
    across the cell and the CG rows onto the CS row. Fix: the loop's names are its own (west, east,
    from, to). Same run.

## vcas under drive, and the worst PAE

60. **The CS drain's peak was read before vcas settled (R22).** The large bench held +10 dBm for
    70 ns, while vcas's mean drifted under drive with a time constant of 0.46 us (42 kohm x
    10.9 pF): at ff_hot on the extracted core the peak was 1.554 V in the first 70 ns and 1.639 V
    after 2 us. Cause: at ngspice's default reltol about 2 uA of false DC stays in the CG gate
    bus's 30 to 40 mA of displacement current, and the divider's high source resistance turned
    it into a drift; the bench never waited for it. Fix: reltol 1e-4 in the large deck, a divider
    ten times stiffer with pa_stage's Cvb as the only bypass (about 47 ns), holds at +3 and
    +10 dBm with a guard that vcas has settled, and every stress read in a settled window
    (doc/sweeps.md). Runs: development copies of the large deck, then the release run (1.580 V at
    ff_hot).

    Follow-up: the function deck and the sp bench's drive deck still ran at the default reltol, and
    now set 1e-4 too (before / after below, on the schematic, since pa_stage's layout does not have
    Rd yet). The change moves the gate's rise under +3 dBm by up to 0.53 mV, Pout by up to
    0.005 dB and the drive at the 12 dBm point by up to 1.5 mdB, leaves the driven K as it was, and
    costs 1.5 to 7.6 % more time points in the function deck and 0.2 to 2 % in the drive deck. Runs:
    `signoff sim signoff/aucab.toml function` and `sp` with `--schematic` at each corner, at b424202
    and after the change, two at a time on a shared machine (whole run times, trim included).

    | corner | Pout, dBm | gate rise, mV | function run, s | Pin at 12 dBm, dBm | gate at 12 dBm, V | K driven | sp run, s |
    |---|---|---|---|---|---|---|---|
    | tt | 15.468 / 15.465 | 99.97 / 99.89 | 45 / 49 | -3.0804 / -3.0804 | 0.85625 / 0.85625 | 1.6424 / 1.6424 | 119 / 121 |
    | ss_cold | 14.827 / 14.825 | 122.63 / 122.10 | 43 / 48 | -3.4719 / -3.4719 | 0.93740 / 0.93740 | 1.6272 / 1.6272 | 113 / 121 |
    | ss_hot | 13.052 / 13.052 | 140.37 / 140.20 | 45 / 51 | -0.7306 / -0.7291 | 0.93032 / 0.93026 | 1.7731 / 1.7731 | 98 / 108 |
    | ff_cold | 16.784 / 16.779 | 59.35 / 59.71 | 38 / 50 | -3.4140 / -3.4141 | 0.80822 / 0.80822 | 1.5056 / 1.5056 | 124 / 125 |
    | ff_hot | 15.684 / 15.681 | 78.96 / 79.13 | 40 / 46 | -2.4028 / -2.4028 | 0.78654 / 0.78654 | 1.6286 / 1.6286 | 105 / 112 |

61. **The quoted worst PAE was not the worst over the specification's ranges (R21).** README and
    datasheet quoted 26.99 % (ff_hot), the worst of the locked corners, while slow transistors at
    85 C and 3.6 V with high passives give less: the supply costs PAE at a fixed output, and the
    slow corner needs more drive. Fix: that point joined the crossings and has its own row
    (pae_ss_hot_3v6, 24.29 % in the release run), and the README and datasheet quote the worst over
    every run with its run.

## The shutdown mode

62. **A small header moved vcas.** The divider's first pMOS header (pfet_g5v0d10v5 W 20 nf 4)
    dropped about 67 mV at 180 uA, which left vcas 41 mV under 8/13 of vdd at tt and took it from
    the ratio that the vcas sweep chose. Cause: its on-resistance, about 380 ohm, is 2 % of the
    18.4 kohm string. Fix: W 100 nf 10, 54 to 95 ohm over the corners, which leaves vcas 6.2 to
    10.1 mV low (ff_hot the most, where the string's current is largest). Runs: a scratch copy of
    the macro with the enable devices at tt (schematic), then a divider deck at the five corners.
63. **The off bench read M1's stress before it settled.** With a 400 ns burst of +3 dBm and en
    low, M1's peak |Vgs| was 1.098 V over the burst's next-to-last 100 ns and 1.110 V over its
    last (tt, schematic), so the figure would have been read short. Cause: with en low M1's
    source s1 and drain d1 float; d1 kept about 0.54 V after en fell, and the burst turns M1 on at
    its positive peaks and shares that charge onto s1 and Cs1, which lifts s1 and widens M1's
    negative gate swing. Fix: an 800 ns burst, and the bench refuses any stress that grows by
    more than 1 % over the last 100 ns against the 100 ns before them. M1 then settles at 1.06 to
    1.14 V over the corners (off bench, extracted). Run: the off bench at tt on the schematic.
64. **Metal3 under its least area at Mgo's via stack.** The first layout of adaptive_bias with the
    enable devices failed the least-area rule m3.6 where Mgo's drain climbs to vg1's metal3. Fix: a
    0.4 x 0.7 um metal3 pad on that stack. Run: `signoff run signoff/aucab_core.toml --only drc,lvs`.
65. **A cascode gate brought up late let the replica drive the gate over its rating (R31).** To
    keep the CS drain down while the bias wakes under drive, the divider's header was slowed with
    a weak inverter pull-down and 1 pF on enb. With vcas crossing 1.3 V 111 ns after en (against
    39 ns) the CS device's Vgd under +3 dBm fell from 1.91 to 1.51 V (ff_hot, code 0000); with
    218 ns the CS device's |Vgs| reached 2.88 V under drive and 2.18 V with no RF at all. Cause:
    the replica's own cascode shares vcas, and with vcas low its loop drives vrep, and so g, up
    to make its current. The safe window is a few tens of nanoseconds wide at one corner, narrower
    than the spread of any delay over the corners, so the change was dropped and the datasheet
    requires the drive off while en changes. Runs: scratch copies of the macro's schematics at
    ff_hot, en rising at 3 us with and without +3 dBm.

## The package ground

66. **A bond inductance in vss made the part unstable (R25).** With the macro's vss on L and
    0.05 ohm to the board's ground, where the networks, the source and the load return, and vdd
    on 1 nH, least K from 0.5 to 20 GHz fell below 1 with 0.025 nH at ff_cold. Cause: Cvb, the
    cascode's RF ground, returned to vss, so the bond sat in the cascode gate's path to the
    load's ground; with the gate on an inductance the cascode shows negative resistance at 5 to
    10 GHz, and the cascode's junctions add the same path through its body. Fix, in part: Rd,
    10 ohm of res_high_po in Cvb's return, drawn with Cvb's plate as its own net and an li sheet
    on that net under the cg bus (cg to vss 614 fF before, 89 fF after). The part is now stable
    to 0.075 nH at every corner; 0.2 nH, the row stability_k_package, is out of reach with this
    stage on three recorded attempts (doc/r25_attempts), which each trade the function row at
    ss_hot for K. Rd costs 0.49 dB of gain and 1.01 dB of output from +3 dBm at ss_hot. Runs:
    `make ground` on this release's extraction, trimmed; "after" with the divider's Cb and Rb in
    place (entry 67). "Before" is the same layout with Cvb's plate on vss and no Cb, which gives
    the release's figures at 0 nH:

    | vss bond | 0 | 0.05 | 0.1 | 0.15 | 0.2 | 0.3 | 0.4 | 0.5 nH |
    |---|---|---|---|---|---|---|---|---|
    | K before, ff_cold | 1.59 | -0.06 | -0.43 | -0.52 | -0.55 | -0.54 | -0.52 | -0.49 |
    | K after, ff_cold | 1.78 | 1.92 | 0.52 | 0.07 | -0.10 | -0.23 | -0.27 | -0.28 |
    | K before, ss_hot | 2.23 | 0.99 | -0.07 | -0.35 | -0.47 | -0.56 | -0.58 | -0.58 |
    | K after, ss_hot | 2.64 | 2.81 | 1.98 | 1.16 | 0.57 | 0.07 | -0.13 | -0.22 |
67. **The divider's new bypass undid part of the damping (R30).** Cb (5.4 pF) straight from vcas
    to vss made the divider's end of the route an RF ground, so Rv and the route formed a second
    path from the cg bus to vss beside Cvb and Rd. The largest stable vss bond at ff_cold fell from
    0.075 to 0.05 nH (`make ground`, extracted), for 5 % less ripple on vcas at 1 MHz. Fix: Rb, one
    string unit (1.41 kohm), in series with Cb. It keeps the ripple at 1 MHz (5.51 mV for 10 mV on
    vdd, div_ripple deck, tt) and brought the stable bond back to 0.075 nH at every corner.
68. **A circuit fault crashed the model instead of failing its row.** With the cascode gate on the
    wrong divider tap (fault_circuit_model) the part gives about 1 dBm, and at ss_cold the supply
    fit of its sweep ran to a knee of 1223; the model's (classb y / idle)^knee overflowed, ngspice
    stopped with a timestep too small at rfout, and signoff counts a crashed run as no catch
    (release run of the package-ground core). Cause: the knee was bounded only by the fit's
    exp(40). Fix: the fit holds the knee at 20 at most (model/fit.py); the good part's knees are
    2.4 to 3.1 at the five corners, so no fitted model moved.
69. **Wide-metal spacing at the first drawing of Rd.** The first layout of pa_stage with Rd and
    its RF ground bar failed the KLayout deck's m2.3ab (once) and m3.3cd (three times), and Magic's
    met3.3d (15) and met2.3b (4): the new bar's wide met2 and met3 stood too close to vb's plate
    and the vcas riser. Fix: the bar's met3 keeps 0.4 um from vb's, and the via fields were
    trimmed to suit. Run: `signoff run signoff/aucab_core.toml --only drc,lvs`, then clean.
70. **Taking Cw_vcas out of the divider broke a planted fault's patch.** tests/faults/
    cascode_wrong_tap.patch carried the lines around Cw_vcas as its context, so after R26 it no
    longer applied to cells/cascode_divider.sch, and fault_circuit_model could not have run. It
    was found by applying every patch to a copy of the tree. Fix: Cb was drawn on the same vcas
    wire, which gives the patch its context again; every patch was applied to a copy of the final
    tree before the release run.
71. **Magic drops a resistor's implant when it writes a cell twice.** The first macro's LVS read
    every res_high_po as res_generic_po: the script wrote each leaf's GDS and then the macro's in
    one Magic session, and the second write of a resistor cell carried no RPM layer (86/20). A
    throwaway cell with one res_high_po_5p73, written twice, showed the same. Fix: `make layout`
    runs the script once per part (AUCAB_PART), and each run writes one GDS. The leaves' GDS came
    out byte for byte as before.
72. **Device names clashed once the leaves shared a Magic session.** trim_ladder's first drawing
    named its split mirror halves M2_0, M2_1 and so on, which pa_stage and adaptive_bias already
    use, and the macro's run stopped with "Cell M2_0 ... isn't a child of the edit cell". Fix:
    the halves are named after their device (Mk_u, Mk_l and so on).
73. **rfin over the replica coupled into its follower.** The first top cell ran rfin on 4 um of
    met5 straight over replica_mirror, across Cc's top plate: 21.7 fF from rfin to fg, and the
    macro bench's least K on the package fell to 0.051 at tt. Fix: rfin runs over the gap between
    the replica and the divider, 2 um wide. K at tt 0.093 (macro bench, extracted).
74. **The first top cell's own slips.** The g jumper missed adaptive_bias's 0.6 um g riser (the
    pin's polygon had been read as the plate above it), one vss pin reached Cvb's bottom plate vb
    and shorted Rd, and the channel's vss met3 passed 1.2 um from Cf's capm (capm.2b_a, capm.11).
    Fix: ports read as drawn shapes from the leaves' GDS, the vss pins end on the strap's 3 um, and
    the channel moved up. Run: `signoff run signoff/aucab_macro.toml --only drc,lvs`, then clean.
75. **merged.py stopped on the flat macro.** Magic writes a large perimeter with a suffix
    (ps=1.02022k, a tied-off dummy in adaptive_bias), which the finger merge could not read. Fix:
    merged.py reads SPICE suffixes; the leaves' merged netlists came out unchanged.
76. **Four planted circuit faults no longer reached the simulation.** They patched only
    cells/trim_ladder.sch or cells/cascode_divider.sch, and those leaves are now simulated as their
    extracted layouts. Fix: each patch plants the same error in the layout script too (LVS still
    matches the patched schematic), and the faults build with `make netlists layout extracted`.
