# Aucab design notes

The plan is the Aucab architecture (its sections Blocks, Operating modes, Budgets and Benches). This
page says how each block was built and where, and why, the design differs from that plan. Each
figure names its run and whether it comes from the schematic or from the extracted layout of the
drawn core (pa_stage, adaptive_bias and replica_mirror; doc/layout.md).

## Blocks

| block | ports | job |
|---|---|---|
| pa_stage | in g d vcas vss | Cin to the gate g, CS nfet_01v8 under CG g5v0d10v5, Rf-Cf, gate clamp, the cascode's own bypass Cvb behind Rv, returned to vss through Rd |
| adaptive_bias | g vrep en vdd vss | two subthreshold stages that raise g's mean with drive; with en low, g held at vss |
| replica_mirror | ibias vcas vrep en vdd vss | a tenth of the CS-CG stack closed through a follower: sets vrep for the trimmed idle; off with en low |
| trim_ladder | iref t0 t1 t2 t3 en ibias vdd vss | ibias = IREF (16 + code) / 8; the output cut with en low |
| cascode_divider | en vdd vcas vss | vcas = 8/13 vdd from 13 res_high_po units behind a pMOS header, bypassed by Cb behind Rb; vcas at vss with en low |
| aucab_core (SPICE) | in d vcas ibias en vdd vss | the three drawn leaves |
| aucab (SPICE, the macro) | rfin rfout vdd vss iref t0 t1 t2 t3 en | the core, the ladder and the divider; the benches run it as aucab_routed (benches/routed.spice) with the route between divider and core |

**Departure:** the plan's port lists gain `en`, placed before vdd in every leaf that the enable
path reaches (after the code pins in trim_ladder, and first in cascode_divider, whose only input it
is). pa_stage keeps its ports: the bias around it takes both of its gates to vss.

## pa_stage

- CS nfet_01v8 W 240 nf 80 L 0.15 (80 unit fingers of 3 um; the replica is a tenth of it). Idle
  Vgs for 4 mA runs from 0.735 V (ff_hot) to 0.872 V (ss_cold) (block runs, doc/sweeps.md).
- CG nfet_g5v0d10v5 W 1200 nf 240 L 0.5. **Departure:** the plan's budget pointed at a CG near
  400 um; R4's headroom (0.3 V on the CS drain at the 50 mA peak at ss_cold) needed 1200 um at
  vcas = 0.615 VDD (a DC sweep showed 1000 um reaching only 45 mA). Drawn, its drain capacitance is
  0.60 pF at tt and 0.58 to 0.63 pF over the corners (drain bench, extracted), inside R6's 1.2 pF.
- Cin 3.6 pF (MIM 30 x 30, MF 2). **Departure:** the plan said about 10 pF. 3.6 pF blocks DC just as
  well (R1), its -j18 ohm is folded into match_in, and a smaller Cin shortens the gate bias's time
  constant through Rg (see adaptive_bias, settling).
- Rgs and Rgs2, 50 ohm in series with the CS gate. **Addition:** the plan names gate resistance as a
  stability knob. The first cut had 100 ohm (least K at ff_cold 1.09 without it, 1.40 with it on
  the schematic). Once drawn, the stage's drain-to-source and gate parasitics cost 1.4 dB at ss_hot
  and left K higher than before, so the resistance was halved to win back gain (doc/failures.md,
  entry 40). The node `g` of the plan is the pa_stage pin; the device's own gate is `gi`.
- Rf 3.0 kohm with Cf 1 pF from d to g. Stronger feedback (1.2 kohm) made K fall below 1 at 7 to
  9 GHz (doc/failures.md, entry 2).
- **Addition (R3, R17):** a gate clamp, Ccl (1.8 pF) from g to a node k with two anti-parallel
  diode-connected nfet_01v8 (W 48 nf 16) from k to vss. The coupling capacitor lets the clamp follow
  g's mean as the adaptive bias raises it, so it limits the swing and not the bias. It is the second
  of three recorded attempts (doc/failures.md, entries 21 to 23); it keeps M1 within 1.8 V to
  +10 dBm and the whole part within its ratings to the absolute-maximum input that the README
  states, but the CS device's |Vgs| still passes 1.8 V above that input.

- **Addition (R20):** the cascode's own RF ground. Cvb (10.9 pF, six 30 x 30 MIM units) sits at
  the CG gate bus `cg` inside pa_stage, and Rv (100 ohm, the Rgs unit) joins the vcas pin to that
  bus. Before it, the CG gates' only RF ground was the divider's MIM, ideal in every bench, and a
  route of 0.1 nH between the two made least K -4.9 at ff_cold (K below 1 from 6.9 to 14 GHz,
  abs(S22) 1.03); 0.5 nH gave -2.3. With Cvb local and Rv in series with the route, the route can
  no longer ring with Cvb: K stayed 1.58 at ff_cold and the gain moved by under 0.01 dB for any route
  from 0 to 2 nH, and the gain at ss_hot was 11.96 dB against 12.01 dB (development runs with ideal
  R and C added to the extracted core of the time, doc/failures.md, entry 50). 100 ohm is where the
  gain stops depending on the route; 20 ohm let it move 0.1 dB between 0 and 2 nH. The benches'
  fixture carries the drawn route, about 250 um, as 0.25 nH and 48 fF (benches/routed.spice;
  doc/layout.md), so every bench sees it, and the sp bench holds K above 1 to 20 GHz with it (row
  stability_k_route).

- **Addition (R25):** Rd, 10 ohm of res_high_po (ten W 5.73 L 0.51 units in parallel) in Cvb's
  return to vss. On a package the macro's vss reaches the board's ground, where the networks, the
  source and the load return, through a bond, and that bond sits in the cascode gate's path to the
  load's ground. A cascode with an inductive gate shows negative resistance at its drain, and the
  part as released fell below K = 1 with 0.025 nH at ff_cold. Rd damps that path. It is drawn with
  Cvb's plate as its own net vb and an li sheet on vb under the cg bus, so that the bus's
  capacitance to vss fell from 614 to 89 fF, since any undamped capacitance there undoes the
  fix. With Rd the part is stable to 0.075 nH of ground inductance at every corner (vdd on 1 nH),
  for 0.49 dB of gain and 1.01 dB of output from +3 dBm at ss_hot (`make ground`, extracted), and
  PAE at the 12 dBm point at ss_hot fell from 27.71 to 25.01 % at 3.0 V and from 24.29 to 23.09 % at
  3.6 V (release runs before and after, which also differ by Cb and Rb in the divider). We
  did not reach 0.2 nH: damping enough for ff_cold loses the function row at ss_hot, because the
  cascode gate's displacement current under drive flows through the same resistance (three
  attempts in doc/r25_attempts). With the gate damped, the 171 fF from the d strap to the cg bus
  now costs 0.43 dB of gain at ss_hot, cg to x 0.20 dB and the drain's 55 fF to ground 0.09 dB
  (development runs at ss_hot on copies of the extracted netlist with one capacitance removed at a
  time, sp deck at 2.45 GHz; the script was not kept).
  Retuning the choke for the drain's capacitance gains 0.03 dB at most (3.35 nH), so match_out
  was left as it is.

## Networks and load line

match_out presents 90 ohm at the drain: a choke (Q 15) that also resonates the drain capacitance,
and a 1.295 pF series MIM to the 50 ohm load. 90 ohm came from the swept-load run (R5;
`make loadline`, doc/sweeps.md): every load line from 60 to 120 ohm kept compression at ss_cold
inside 1 dB, PAE at the fast corners and gain at ss_hot rose with R_L, and the ss_cold headroom fell
beyond 90 ohm. Both networks were retuned to the extracted core (R16): the choke from 3.78 to 3.5 nH
for the drain's 0.57 pF in a first extraction with the clamp (0.46 pF on the schematic; 0.60 pF
with the clamp as finally drawn, for which 3.35 nH would resonate), and match_in from 0.46 pF and 6.66 nH to
0.53 pF and 4.75 nH, which won back 1.2 dB at tt and 1.4 dB at ss_hot (core bench, swept at tt
and ss_hot on the extracted core with a hand-made extraction of the clamp and Rgs of 50 ohm, before
the clamp was drawn; the drawn core then gave 12.01 dB at ss_hot in the signoff run, and 11.90 dB
once pa_stage took Cvb and wider straps and the macro its 0.5 nH route, R20 and R23). The choke barely moves the gain, since the
output is set for the load line, not matched.

## cascode_divider

13 equal res_high_po units (W 5.73 L 23.6, 1.41 kohm each), 8 of them below vcas: vcas = 8/13 =
0.615 VDD at every corner. Chosen by the vcas sweep (R4; `make vcas`). The plan's optional diode
leg was left out: the CS drain's peak at ff_hot is 1.58 V against 1.8 V (large bench, extracted
core, +10 dBm held until vcas settles).

**Departure (R22):** the plan budgeted at most 30 uA and a MIM bypass of at least 9 pF. The first
cut's 177 kohm divider (18.6 uA) and 10.9 pF let vcas's mean drift under drive with a time
constant of 0.46 us, so the stresses were read before it settled. The divider is now ten times
stiffer, 18.4 kohm in all (180 uA and 0.59 mW at tt, 4.3 kohm seen from vcas), which costs about
0.5 mW of quiescent power (15.30 mW at tt against 14.78). At 3.6 V it draws about 0.6 mW more
than before out of the 58 mW that the part takes at the 12 dBm point, about 0.3 point of PAE by
that count; the run's worst PAE at ff_hot went from 26.99 to 26.42 %, with the redrawn pa_stage
in the same step. pa_stage's Cvb is the cascode's RF ground (R20), and the divider's own MIM,
Cb, is the supply bypass described below. With the large bench's reltol of 1e-4, vcas's mean at
+10 dBm is within 0.72 mV of its mean at -20 dBm (ss_cold the most; large bench of the release with the
shutdown mode, every corner); doc/sweeps.md has the run that found what moved it. The shutdown
mode's pMOS header now sits at the top of the string (see Shutdown below).

**Bypass (R30):** Cb is a 5.4 pF MIM (30 x 30, MF 3, 2700 um2) from vcas to vss at the divider's
end of the route to pa_stage, in series with Rb, one string unit (1.41 kohm). Supply ripple reaches
vcas through the upper leg, and before Cb only Cvb, behind the route and Rv, filtered it. We would
like a much larger Cb, but it adds to Cvb in the time constant with which vcas settles under drive,
and the large bench stops when vcas's mean still moves 0.2 mV over the last 80 ns of a hold. The
+3 dBm hold at ss_hot and 3.6 V is the tightest, so MF 3 is as far as we go: it leaves a quarter of
that guard on the extracted core. The ripple gain at 1 MHz is therefore small, 5 %, because the corner of vcas/vdd only moves from
3.0 to 2.1 MHz.

| figure | without Cb | with Cb | source |
|---|---|---|---|
| vcas ripple, 10 mV at 1 MHz on vdd, tt | 5.84 mV | 5.55 mV, 5.51 mV with Rb | div_ripple deck, schematic |
| 3 dB corner of vcas/vdd, tt | 3.02 MHz | 2.09 MHz, 2.03 MHz with Rb | div_ripple deck, schematic |
| vcas drift, last 80 ns of the +3 dBm hold, ss_hot, 3.0 V and 3.6 V | 0.044, 0.087 mV | 0.075, 0.149 mV | large bench, extracted core |
| the same | 0.021, 0.044 mV | 0.043, 0.091 mV | large bench, schematic |
| vcas drift, last 80 ns of the +10 dBm hold, ss_hot, 3.0 V and 3.6 V | 0.003, 0.021 mV | 0.004, 0.009 mV | large bench, schematic |
| PAE at the 12 dBm point, ss_hot | 27.67 % | 27.86 % | large bench, schematic |
| the same | 27.71 % | 27.67 % | large bench, extracted core |
| least K to 20 GHz, ff_cold | 1.593 | 1.584 | sp bench, schematic |
| least K on the package (vss 0.2 nH), ff_cold | 0.140 | 0.081 | sp bench, schematic |
| wake from en, ss_cold | 0.426 us | 0.411 us | off bench, schematic |
| start-up settling, ss_cold | 1.099 us | 1.111 us | startup bench, schematic |

The schematic runs have every leaf as its schematic, with Rd in pa_stage. The extracted runs use
the drawn core with pa_stage as drawn before Rd, whose layout does not have Rd yet. The ripple on
the CG gate bus is the same as on vcas to 0.01 mV at 1 MHz.

Cb first went straight to vss, and that cost stability on the package. With Cb an RF ground, Rv and
the route become a second RF path from the CG gate bus to vss beside Cvb and Rd, and Rd's damping
drops about as much as if 100 ohm were put across it. Least K on the package at ff_cold fell from
0.14 to 0.08 (sp bench, schematic) for every Cb from 1.8 to 10.9 pF, and the largest stable vss bond
at ff_cold from 0.075 to 0.05 nH (`make ground`, extracted). Rb keeps Cb off RF: with 1 kohm in
series K at ff_cold with 0.075 nH came back from 0.85 to 1.08 (a development run on a copy of the
extracted netlist), and its zero with Cb, 21 MHz, leaves the ripple at 1 MHz as it was. The other K
rows hold with Cb (1.50 or more at ff_cold on the schematic, 1.53 or more on the extracted core,
both before Rb).

## adaptive_bias

Two cascaded subthreshold stages, after the adaptive biasing network of *Broadband High-Efficiency
Millimeter-Wave Power Amplifiers in 22-nm CMOS FD-SOI with Fixed and Adaptive Biasing* (its Fig. 2):

- Stage 1: a 0.25 pF MIM couples g's swing to M1 (nfet_01v8, two CS unit fingers), whose gate sits
  at 0.65 vrep through a resistive divider from vrep (no VDD divider), so its idle point tracks the
  CS device over process, supply and temperature. In subthreshold its mean current grows
  exponentially with the swing. Ml, one CS finger with its gate at vrep and a 0.5 pF cap on its
  drain, caps that mean current at the CS density; a thick-oxide cascode Mc keeps M1's drain near
  1 V.
- Stage 2: M1's current flows into a p-diode Mpd with 150 kohm across it, so the p-mirror's M2
  stays in subthreshold (off) until M1's mean passes about 7 uA, then pushes its current into
  vg1 = vrep + RA I(M2) (RA 2 kohm). vg1, bypassed by 0.5 pF, drives g through Rg (4 kohm).
- A matched return copy (M2r into Mnd/Mno) pulls the same current back out of vrep, so the block
  only ever draws 2.5 to 3.5 uA from vrep.
- **Departure:** the plan left the devices open; the mirror of stage 2 uses pfet_g5v0d10v5 (a
  g5v0d10v5 device), since an all-n chain cannot push current into vg1 above vrep with zero idle
  offset, and thin-oxide p-devices cannot sit across a 3.6 V supply.
- Measured in the whole amplifier on the extracted core (function bench): the gate's mean rises
  55.6 (ff_cold) to 137.4 mV (ss_hot) at +3 dBm; the gate clamp takes about 9 mV of it at ff_cold
  (64.4 mV on the first cut's schematic). The idle offset of g from vrep is within 0.05 mV at every
  idle point (idle bench, gate_offset_mv, extracted core).
- **Missed target:** settling of g's mean after a drive step is 177 to 287 ns, against the budget's
  50 ns target (block bench `benches/blocks/ab_drive.sp`, 10 pF Cin, schematic; 270 ns on the
  extracted cell at tt). The node charges through Rg,
  RA and the follower; the block's own nodes settle in about 5 ns. In the whole amplifier (Cin
  3.6 pF) the gate's mean settles with a time constant of about 65 ns and a slower tail: at ss_hot,
  +3 dBm, it still moved 2.5 mV between 300 and 480 ns after the RF came on (function bench, 20 ns
  windows, first cut's schematic). So the function bench reads 380 ns after the RF starts, where it has stopped moving;
  the large and drive staircases give each 1 dB step 50 ns to settle, and at ss_hot their gate mean
  at +3 dBm lags the settled value by 2.5 mV (959.5 against 962.0 mV), which moves the figures at
  the 12 dBm point by far less than their margins. A faster bias node (smaller Rg or Cin) is the
  next attempt.

## replica_mirror

- A tenth of the CS (W 24 nf 8, R7) under a replica CG of 25 fingers (**departure:** one more than a
  tenth of the gain CG's 240; the extra finger cancels the DIBL offset of R2), its gate at vcas.
- **Departure (R2):** the replica CG's drain is held 0.47 V under vdd by a folded cascode (Mpo feeds
  it, Mfd folds the difference into the follower's gate fg), so it follows the supply as the gain
  CG's drain does. In the plan it sat at the follower's gate, about 1.5 V, which gave a 50 mV gap.
- The follower Mf (nfet_g5v0d10v5, 50 uA) drives the replica CS gate; Riso (0.5 kohm) separates it
  from the vrep pin so that capacitance on vrep cannot eat the phase margin (71.2 to 72.2 deg,
  loop bench, extracted core).
- ibias enters through a cascoded p-diode and is mirrored 14:1 into the replica node (420 uA).
- **Missed target:** the untrimmed spread from mismatch is 2.8 to 3.6 % sigma/mean at tt and 2.7
  to 3.7 % at ss_cold and ff_cold (idle bench, 20 seeds, extracted core), against the budget's 3 %
  (2.3 to 2.9 % on the first cut's schematic). It is a budget line, not a row: the trim takes it
  out, and every trimmed sample stays within 3.901 to 4.097 mA.

## trim_ladder

- **Departure:** ibias = IREF x (16 + code) / 8, i.e. 30 uA at code 1000 (the plan: about 50 uA), so
  the ladder stays within 60 uA with IREF at every code. Each group is n fingers of one unit nMOS
  degenerated by 8/n unit resistors, with its thick-oxide switch in the drain so that the switch's
  resistance stays out of the ratio; every step adds identical units, so no step can go backwards.
  Steps of 4.11 to 4.13 % of 4 mA; 2.61 mA at code 0000 to 5.09 mA at 1111 (idle bench, tt,
  extracted core, the table of doc/trim_table.png).
- The untrimmed current spreads only 3.86 to 3.93 mA over the five corners and 2.8 to 3.6 %
  sigma/mean from mismatch at tt (idle bench, extracted core), so the range is far wider than
  needed; it was kept as the plan asks.

## Shutdown (en)

en is a static pin like the code pins, high for on. Each leaf that en reaches has its own
thick-oxide inverter where it needs the low-active level, so no logic sits between the leaves and
every gate that sees en's 0 to 3.6 V is a g5v0d10v5 device. With en low:

- trim_ladder's output stops. Sen (W 4 L 0.5) sits in series with the ladder's output, so the
  replica's mirror is fed nothing. IREF still flows into the diode Md and on to vss, which keeps
  the reference's gate charged for a quick wake. The host's 10 uA into iref is the only current
  left, and it returns to vss, not to vdd.
- replica_mirror's p-mirror is off. Mpu pulls the gate bus pg to vdd, since ibias now floats, and
  Mfo holds the follower's gate fg at vss, so the follower cannot drive vrep.
- adaptive_bias stops. Mpb, whose gate was tied to vss, now takes the inverted enable, which
  removes the 1 to 2 uA that fed the follower for Mc's gate. Mgo pulls vg1 to vss, so g goes to vss
  through Rg (4 kohm) and vrep through RA. Everything else in the block had its bias from vrep.
- cascode_divider's pMOS header Mhd opens, so the string carries nothing, and its lower leg
  (8 units, 11.3 kohm) takes vcas to vss. Mhd is W 100 so that its 54 to 95 ohm on-resistance
  leaves vcas 6 to 10 mV under 8/13 of vdd (a W 20 header lost 41 mV at tt; doc/failures.md,
  entry 62).

With both gates at vss the gain stage is a stack of two off devices. The CS drain x sits at -0.12
to +0.18 V from 8 to 10 us after en falls (off bench, extracted; at the cold corners it is still
creeping back from below vss, where the falling gates pushed it). Above vss it takes the cascode's
gate below its source, which cuts the cascode's leakage: alone, with its source at vss, the cascode
leaks 102 nA at ff_hot and 3.6 V (a run of the device by itself), while the drain feed delivers
2.5 nA in the off bench at the same corner.

The wake is set by the replica's follower loop and g's charge through Rg, not by the reference:
0.31 to 0.46 us from en's rise to the drain idle within 5 % and g within 5 mV (off bench, extracted
core, every corner). When the host brings IREF up beside en over 1 us, the wake takes 1.01 to 1.08
us, about the ramp itself (the same bench's second deck, wake_iref_us).

Under +3 dBm available with en low, g swings about its held 0 V mean, and the clamp and the off
CS device's lower gate capacitance keep the swing near 1 V: the CS device sees at most 1.00 V from
gate to source or drain, M1 at most 1.14 V and the cascode 3.64 V from gate to drain (off bench,
extracted, every corner). M1's source and drain float with en low, and the burst pumps charge
between them, so its |Vgs| grows over the first few hundred nanoseconds. The bench holds the burst
800 ns and refuses a stress that still grows over the last 100 ns (doc/failures.md, entry 63).

|S21| with en low is -23.4 to -26.8 dB at 2.45 GHz, 38 to 39 dB under the gain with en high at the
same corner, and |S22| -2.5 to -3.2 dB: the off part reflects most of what reaches rfout through
match_out (off bench, off_sp deck, and sp bench, extracted).

en must change with the RF drive off. The review of the mode (R31) found that en rising under
+3 dBm takes the CS device past 1.8 V from gate to drain for tens of nanoseconds, because the
divider brings vcas up in about 40 ns while the replica needs about 90 ns to restart. Delaying vcas
does not cure it, since the replica's cascode needs vcas too (doc/failures.md, entry 65), so the
datasheet states the sequence instead. For the same reason en must sit at a rail and switch in
1 us or less (R32).

## The trim procedure (aucab/trim.py)

**Departure (R14, doc/design_review.rst):** the tester reads all sixteen codes, then binary-searches that
table and keeps the nearer neighbour. A search alone reads four or five codes and never sees a
reversed pair or an oversized step off its path. It also rejects a part whose nearest reading is
more than 5 % from 4 mA (a bad carry step). On the simulated tester the sixteen readings come from
one stepped transient (2 us a code) after a 1 us power-up ramp.

## Stability at the bias that drive raises (R15, doc/design_review.rst)

The sp bench holds K and abs(delta) at three biases: the trimmed idle, code 1111 (R12), and the
bias that drive raises. For the last it finds the CS gate's mean at the 12 dBm point from a short
CW staircase (benches/drive.sp), then forces a DC current into the adaptive bias's node vg1 (what
M2 pushes there under drive) until the gate's DC, RF off, equals that mean, and runs `.sp` there.
**Departure:** the second review proposed raising IREF instead; at ss_cold and ss_hot the bias
chain saturates (the gate stops at 0.93 V at ss_cold with IREF up to 320 uA, short of the 0.94 V
needed), and forcing the drive current reproduces the driven state more closely: under drive the
replica stays at its idle point and only vg1 moves.

## Schematics

Every leaf in `cells/` is an xschem schematic drawn by hand, wired as the circuit flows, with each
device's size and its reason in a note beside it. They replaced schematics that a script had
written from device tables (a column of devices joined by labels). Before the drawn leaves lost
their estimated wire loads, each new netlist was compared with the old one by netgen, with the
kit's setup file:

    netgen -batch lvs "old/CELL.spice CELL" "new/CELL.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl CELL.out

on copies of both netlists with xschem's commented `**.subckt` lines made real. Every cell gave
"Circuits match uniquely":

| cell | devices (old, new) | nets (old, new) | notes |
|---|---|---|---|
| pa_stage | 9, 9 | 8, 8 | device lines also identical token by token |
| adaptive_bias | 22, 22 | 11, 11 | also with the devices compared as transistors (W, L, nf) |
| replica_mirror | 14, 14 | 12, 12 | sorted device lines identical |
| trim_ladder | 16, 16 | 17, 17 | netgen merges series resistors before it counts |
| cascode_divider | 4, 4 | 3, 3 | as trim_ladder |

The kit's devices are black boxes to netgen in these runs, so sizes were compared by the device
lines (or, for adaptive_bias, by a second run with the devices as transistors). After the check
the drawn leaves lost their Cw_* loads, replica_mirror's Cc became four 24.92 um MIM units (the
generator draws at most 30 um a side; 5.03 pF at tt, as before), Rgs went to L 0.51 (doc/failures.md,
entry 24), and pa_stage gained its gate clamp and a second Rgs.
