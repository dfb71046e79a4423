Design review
=============

Each finding of the reviews of Aucab's plan (R1 to R13), of the second review of the plan (R14,
R15), of the review of the first cut (R16 to R19), of the review of the drawn core (R20 to R24), of
the review of the robust core and the macro's plan (R25 to R30) and of the review of the shutdown
mode (R31 to R35), with the case that fails, how much it matters, the fix, and the test or run that covers it. Severity: *high* means a binding row or the
part's function fails without the fix, *medium* a row's margin or a figure's honesty, *low* the
project's own process.

Unless a line says otherwise, "signoff run" is ``make check`` in ``.ci/run`` (the three
configurations, whole). Figures of R1 to R35 from runs up to the package-ground release are on the
extracted layout of the three drawn leaves (pa_stage, adaptive_bias, replica_mirror) with
trim_ladder and cascode_divider as schematics; the figures added with the macro's layout are on the
extracted layouts of all five leaves, and the rows of signoff/aucab_macro.toml on the macro's own
flat extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and result
   * - R1
     - The input L-match cannot block DC: with a shunt inductor next to the gate, the gate loses
       its bias at every corner, RF off.
     - high
     - Cin (3.6 pF MIM) inside pa_stage between the pin and the gate; Rg and M1's coupling on the
       gate side; Cin folded into match_in.
     - idle bench at tt, ss_cold and ff_cold (9 supply and temperature points each) and function
       bench at every corner; ``benches/blocks/r1_pin_dc.py`` with the pin at 0 V and 1 V DC
       (first cut, schematic): the drain current moved by 0.1 uA at most. Idle 3.908 to
       4.050 mA after trim on the extracted core.
   * - R2
     - The replica's CS Vds is not the gain device's, so the trimmed idle drifts 6 to 15 % over
       3.0 to 3.6 V.
     - high
     - The replica's CG drain is held 0.47 V under vdd by a folded cascode, and the replica CG has
       25 fingers (240/10 + 1).
     - project row vds_gap (idle bench, 27 points): 6.1 to 11.1 mV; idle_trimmed met at 3.0
       and 3.6 V; loop 71.2 deg at least; start-up 1.42 us at most.
   * - R3
     - ff_hot to ss_cold, +10 dBm available: the thin-oxide CS device and M1 see 2.3 to 3.0 V
       gate to source or drain.
     - high
     - A limiter at the gate, three attempts (doc/failures.md, entries 21 to 23). The second is
       kept: an AC-coupled anti-parallel clamp at g. M1 now holds 1.8 V; the CS device does not
       at four corners, so its rows stay pending with their best figures.
     - project rows cs_vgs_peak, cs_vgd_peak, m1_vgs_peak, m1_vgd_peak (large bench, every
       corner, drive to +10 dBm): CS 2.20 and 2.05 V (missed, pending), M1 1.19 and 1.47 V.
   * - R4
     - 50 mA peak drain current, and at ss_cold the cascode leaves the CS too little headroom.
     - high
     - CG of 1200 um; vcas = 8/13 VDD from the vcas sweep.
     - compression at ss_cold (-1.11 dB) and cs_drain at ff_hot (1.606 V), large bench;
       ``make vcas`` (doc/sweeps.md).
   * - R5
     - No one load line meets PAE at 3.6 V and compression at 3.0 V unless chosen jointly.
     - high
     - 90 ohm from the swept-load run.
     - ``make loadline`` (doc/sweeps.md); pae 28.5 % at ff_cold and 27.0 % at ff_hot.
   * - R6
     - The output network's 85 % efficiency needs a drain capacitance near 1 pF.
     - medium
     - Drain capacitance budget 1.2 pF; the large bench reports the network's efficiency.
     - large bench: network efficiency 87.7 to 90.0 %; project row drain_cap: 0.578 to
       0.634 pF.
   * - R7
     - A one-finger replica's mismatch takes the whole drift budget.
     - medium
     - Replica CS of 8 unit fingers.
     - untrimmed_mismatch and idle_mismatch (20 seeds at tt); the same seeds at ss_cold and
       ff_cold (project row idle_mismatch_corners): trimmed 3.901 to 4.097 mA, untrimmed
       sigma/mean 2.7 to 3.7 %.
   * - R8
     - Trim and measurement in separate ngspice runs can disagree silently.
     - medium
     - One ngspice session a point, with read-backs of temperature and supply.
     - idle bench read-backs; ``tests/test_tester.py``.
   * - R9
     - A failed measure hands the trim a stale reading.
     - high
     - Sentinel before each reading, the code echoed, an exact repeat rejected.
     - pytest cases stale_repeat, wrong_echo, garbled_echo, missing_reading, garbled_text,
       garbled_nan, sentinel.
   * - R10
     - A plain binary search leaves a whole LSB, and returns 0000 or 1111 silently out of range.
     - medium
     - Search, then keep the nearer of the code and its lower neighbour; reject out of range
       (see R19 for what that means).
     - pytest cases carry_low, carry_high, end_low, end_high, known_answer, out_of_range_high,
       out_of_range_low.
   * - R11
     - The compression figure can be negative under the adaptive bias's expansion.
     - low
     - Negative compression means expansion; the large bench prints expansion_db.
     - pytest ``test_compression_and_its_sign``; large bench.
   * - R12
     - K is shown only at the idle bias, while drive raises the bias.
     - medium
     - sp bench also at code 1111.
     - project row stability_k_1111: K 1.527 at least.
   * - R13
     - CI time closes only on paper.
     - low
     - Idle points in one session each; long sweeps are make targets.
     - ``.ci/run`` prints its own time: 1870 s on a fresh clone with an empty HOME, 8 cores shared
       with the crossings for part of the run, after the large bench's holds (767 s before them;
       2026-12-23; not run on 2 cores).
   * - R14
     - The trim reads about five codes, so it accepts broken tables off its search path.
     - high
     - All sixteen codes are read; any step that fails to rise rejects the part.
     - pytest cases non_monotonic_off_path and bad_carry_step.
   * - R15
     - Code 1111 does not reach the bias that drive raises, so the driven stability check proves
       little.
     - medium
     - The sp bench forces the adaptive bias's drive current until the gate's DC equals its mean
       at the 12 dBm point, then takes K and abs(delta).
     - project rows stability_k_driven and stability_delta_driven: K 1.517 at least,
       abs(delta) 0.9986 at most.
   * - R16
     - ss_hot gain 11.72 dB on the schematic; ground and strap parasitics of a drawn core would
       cost about 1.1 dB, and the drain capacitance behind match_out had no kept run.
     - medium
     - CS array beside the CG's source side, CS sources on their own wide ground strap, gate and
       drain straps sized for 50 mA; match_out retuned to the extracted drain capacitance.
     - gain and core_gain on the extracted core: 12.01 dB at ss_hot in both; project row
       drain_cap (drain bench) 0.634 pF at most. The networks were retuned (doc/failures.md,
       entry 40). The datasheet's section Integration states the ideal ground that the gain was
       shown with, and the first cut's 0.3 dB for 0.5 ohm and 50 pH.
   * - R17
     - ss_cold, +3 dBm available: the function rows drove the part past its stated absolute
       maximum (+2 dBm).
     - high
     - The gate clamp of R3 raises the absolute maximum to +3 dBm at ss_cold on the extracted
       core (+2 dBm before).
     - project row stress_safe (large bench, every corner): +3 dBm at ss_cold, the stated
       maximum, which the function rows' +3 dBm does not exceed.
   * - R18
     - ff_cold, +10 dBm: the cascode's gate oxide sees about 5.1 V, against 5.5 V, with no row.
     - medium
     - Watched by rows.
     - project rows cg_vgd_peak and cg_vds_peak (large bench, every corner): 4.63 and
       5.63 V at most (ff_cold).
   * - R19
     - A table whose 1111 reads 0.5 % under 4 mA is rejected, though that code trims it.
     - medium
     - Out of range means that no code reads within the acceptance window, at either end.
     - pytest cases end_high_inside, end_high_outside, end_low_inside, end_low_outside: all
       four give their known answer.
   * - R20
     - ff_cold, sp deck with 0.1 nH between pa_stage's vcas pin and the divider's MIM (the route
       that the macro will have): least K -4.9, abs(S22) 1.03, K below 1 from 6.9 to 14 GHz.
     - high
     - The cascode's own RF ground in pa_stage: Cvb (10.9 pF MIM) on the CG gate bus and Rv
       (100 ohm) from the vcas pin, drawn with a 4 um gate bus in place of the met1 riser. The
       macro level carries the route as an estimated 0.5 nH.
     - project row stability_k_route (sp bench, every corner, 0.5 to 20 GHz, 0.5 nH): K 1.588 at least (ff_cold);
       development runs at ff_cold on the drawn pa_stage, 0 to 2 nH: K 1.599 to 1.601
       (doc/failures.md, entry 50).
   * - R21
     - The quoted worst PAE (26.99 % at ff_hot) was not the worst over the specification's ranges:
       ss, 85 C, 3.6 V, high passives gave 24.66 %.
     - medium
     - That point added to the crossings; README and datasheet quote the worst over every run.
     - project row pae_ss_hot_3v6 (large bench, ss_hot at 3.6 V): 24.29 %; ``make crossings``
       (doc/crossings.md): the worst over every run is that point; the next, ff with high passives at 85 C and 3.6 V, 24.69 %.
   * - R22
     - ff_hot, +10 dBm: the CG's gate capacitance pumps vcas's mean with a 0.46 us time constant,
       so the 70 ns step under-read the CS drain's peak (1.554 V against 1.639 V after 2 us).
     - high
     - The divider ten times stiffer (4.3 kohm from vcas, no MIM of its own; pa_stage's Cvb is the bypass, about 47 ns), reltol 1e-4 in the large deck (the drift was mostly about 2 uA of false DC from the integration), and the large bench holds +3 and +10 dBm with a guard that vcas has settled.
     - locked row cs_drain and the stress rows, read after the hold: CS drain 1.580 V at most (ff_hot), vcas's mean within 0.3 mV from +3 to +10 dBm (doc/sweeps.md).
   * - R23
     - +3 dBm at ff_cold: each 0.26 um met2 CS strip carried 95 % of its limit, 105 % at +10 dBm.
     - high
     - Straps sized for the drain current at +10 dBm (34.2 mA at ff_cold): CS strips 0.68 um of
       met2 with six via1 cuts, buses and straps widened, met4 on the x and d straps.
     - the large bench prints the drain current at +3 and +10 dBm; the strap table in
       doc/layout.md, every strap at least 1.5 times under its limit: 34.0 mA mean and 49.3 mA rms at +10 dBm, ff_cold.
   * - R24
     - The replica's match to the gain device rests on a placement that no layout draws: the two
       arrays are in different leaves, at least 55 um apart.
     - medium
     - Fixed in part: the macro's top cell places the replica's CS row in line with the gain
       device's (both at y 7.79 to 12.78 um), as close as the leaves allow: centroids 159.6 um
       apart. By hand, 1.2 % of idle per mV of threshold offset, 0.19 % per mV/mm of gradient, and
       about 0.7 % high just after +3 dBm from the gain device's heat, all under the trim's 4.2 %
       step. The replica inside pa_stage's row (about 25 um) is not done.
     - the macro's DRC, LVS and extraction (signoff/aucab_macro.toml); doc/layout.md, section The
       replica and the gain device, from benches/blocks/cs_drift.sp (tt). The idle rows model
       Pelgrom mismatch only.
   * - R25
     - A bond inductance in the macro's vss makes the part unstable: with vss on 0.1 nH and
       0.05 ohm, least K -0.05 at 6.8 GHz at ss_hot (extracted); Cvb, the CS sources and the
       clamp all return through it.
     - high
     - Fixed in part: Rd, 10 ohm of res_high_po in Cvb's return, drawn with Cvb's plate as its own
       net and the cg bus shielded onto it (cg to vss 614 fF before, 89 fF after). Stable to
       0.075 nH at every corner, the datasheet's condition of use. 0.2 nH is out of reach with
       this stage on three recorded attempts (doc/r25_attempts): every damping that holds K at
       ff_cold loses the function row at ss_hot.
     - Rows stability_k_package (out of reach, pending) and gain_package on the sp bench's package
       pass, every corner; `make ground` (the vss bond from 0 to 0.5 nH, before and after, and the
       three attempts; doc/failures.md, entry 66); the large deck on the package at ss_hot and
       3.6 V (benches/package.toml, outside CI).
   * - R26
     - Ideal parts in the SPICE levels (Lvcas in netlists/aucab.spice, Cw_vcas in
       cascode_divider) will fail the macro's LVS.
     - medium
     - Fixed: netlists/ and the leaves hold only the kit's devices and the project's cells; the
       networks moved to benches/, and the benches' fixture instantiates the macro's three parts
       itself (benches/routed.spice) with the drawn route between divider and core: about 250 um,
       0.25 nH by hand and 48 fF from the macro's extraction.
     - tests/test_netlists.py (no ideal element in netlists/ or in a leaf schematic; the routed
       level is netlists/aucab.spice with only the route added); row stability_k_route reads the
       route from the fixture (sp bench); the macro's LVS against netlists/aucab.spice over the
       leaves (signoff/aucab_macro.toml).
   * - R27
     - A separate CS ground cannot exist on one substrate: every guard ring taps it.
     - low
     - Fixed: one vss net, on three met3 pins on pa_stage's RF ground strap at the bottom edge and
       two met2 pins on the replica's and the divider's rails at the left edge.
     - the macro's LVS and LEF check (signoff/aucab_macro.toml); the LEF's vss pin has five shapes.
   * - R28
     - The top-level routes that carry the drain current would be extracted with no resistance.
     - medium
     - Fixed: the vss pins stand on pa_stage's strap and rfout is the end of its d bar, so the
       drain current crosses 3 um of met3 at the top level: 3.1 mohm, 9 times under the limit.
     - the current table in doc/layout.md; benches/macro_routed.spice puts the 3.1 mohm in series
       in the macro bench (row macro_gain) and in macro_large (row macro_pae).
   * - R29
     - The RF pins' ESD is unstated, and a pad diode to vdd would clip rfout, which swings to about
       5.4 V at the 12 dBm point at 3.6 V.
     - medium
     - Fixed in the datasheet: the integration note gives each pin's ESD requirement (rfout: no
       diode to vdd, a path that stays off below about 7.5 V; rfin: the pad's primary clamp with
       Cin in series).
     - the datasheet's integration note, a row per pin; the swings from the large bench (R18 row).
   * - R30
     - The divider has no MIM bypass, while the specification's block list names one: supply
       ripple reaches vcas at 0.615 of its amplitude up to about 3.4 MHz.
     - medium
     - Fixed: Cb, 5.4 pF of cap_mim_m3_1 at the divider's output (cells/cascode_divider.sch),
       as large as the large bench's settling guard allows at ss_hot and 3.6 V. vcas's ripple for
       10 mV at 1 MHz on vdd went from 5.84 to 5.51 mV; the corner of vcas/vdd from 3.0 to 2.0 MHz.
       Rb (1.41 kohm) in series keeps Cb off RF, where it spoiled R25's damping.
     - benches/blocks/div_ripple.sp (before and after, tt, doc/design.md); the K rows and the
       large bench's settling guard in the release run.

Review of the shutdown mode
---------------------------

Held on the plan of the mode (en, its devices in each leaf, its rows) with a scratch copy of the
macro's schematics that carried the enable devices, at the five corners and at crossings of 85 C
and -40 C with 3.6 V (sf, ss, tt, ff), codes 0 to 15; every run named below is a review run on
that copy, one ngspice thread each. The review's copy had the first inverter sizes (W 1 and
0.42), since changed to W 2 and 1.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and result
   * - R31
     - en switched while the RF drive is on stresses the CS device past 1.8 V from gate to drain:
       en rising under +3 dBm available, 1.90 V at ff_hot and 1.98 V at sf, 85 C, 3.6 V, both at
       code 0 (1.62 and 1.71 V at code 1000); en low for 60 ns under drive, 1.81 V at ff_hot,
       code 1000. On the way up the divider brings vcas up in about 40 ns, while the replica needs
       about 90 ns to pull its gate bus pg down from vdd, so the CG charges the CS drain to about
       1.2 V while g still swings about 0 V.
     - high
     - No circuit fix. Bringing vcas up later does not work: the replica's own cascode shares
       vcas, and without it the replica's loop drives the gate up (doc/failures.md, entry 65:
       CS abs(Vgs) 2.18 V at ff_hot with no RF at all once vcas lagged by 220 ns, and 1.51 V of Vgd
       under drive at 110 ns, so the safe window is narrower than the process spread of any
       delay). The datasheet requires the drive off while en changes, and the off bench, which
       gates the mode, switches en with RF off.
     - off bench at every corner: en falls and rises with RF off, wake 0.31 to 0.46 us, and the
       stress rows at +3 dBm with en settled low (1.00 V for the CS device at most). The review's
       runs with RF on during the edges are not in CI.
   * - R32
     - en at a level between the rails, or on a slow edge, turns the divider on while the bias
       blocks are still held off: the CS drain then reaches 1.87 V at ff_hot and 1.91 V at sf,
       85 C, 3.6 V with en held between about 1.5 and 1.9 V and no RF (DC sweep), and 1.82 V with
       a 10 us ramp of en.
     - medium
     - No circuit fix. The datasheet requires en at the rails with edges of 1 us or faster. A
       higher threshold for the divider's inverter than for the bias blocks' (and Mpu's gate
       from a buffered en) would order the leaves by level; not tried.
     - none in CI; the off bench drives en with a 1 ns edge through 1 kohm and 1 pF.
   * - R33
     - The M1 stress of the plan (1.14 V) does not cover en falling while the drive is on: M1's
       source and drain float with en low, and M1 reaches 1.34 V abs(Vgs) at ss_cold in the off
       state after such a fall, 1.56 to 1.60 V during it.
     - medium
     - Within the rating. With the drive off while en changes (R31), the case left is the off
       bench's: en falls with RF off, then +3 dBm arrives.
     - off bench rows off_m1_vgs_peak and off_m1_vgd_peak: 1.10 and 1.14 V at most over the
       corners, 1.18 V over the crossings.
   * - R34
     - The off current is read while it still decays: 7.46 nA at ff_hot 8 to 10 us after a
       power-up with en low, against 0.04 to 3.93 nA settled (DC), 8.4 nA at sf, 85 C, 3.0 V
       after a fall.
     - low
     - None needed against a 1 uA limit; the figure reads high. The bench reads 6 to 10 us after en
       falls and refuses a current that moves by more than 10 nA over that window.
     - off bench, row off_current: 0.20 to 5.07 nA; 6.60 nA at the worst crossing.
   * - R35
     - On at +3 dBm at ss_cold the CS device's abs(Vgs) is 1.81 V on the schematic copy, with or
       without the enable devices.
     - low
     - Not from the mode: R3 and R17 hold it on the extracted core, where the highest drive
       within every rating at ss_cold is +3 dBm.
     - large bench, row stress_safe, every corner.

Checked and found sound in that review: the wake restarts at every one of 72 cases (five
processes, -40 and 85 C, 3.0 and 3.6 V, high and low passives, codes 0 and 15; 0.17 to 0.49 us),
also after 10 us off and with RF on; supply ramps of 1 and 100 us with en low, high or tied to vdd,
feed first or vdd first (thin devices 1.26 V at most); every node left floating with en low stays
within its ratings and turns nothing on; abs(S21) with en low -24.8 to -27.0 dB, equal to abs(S12), and
abs(S22) -2.4 to -3.3 dB; +3 dBm in with en low gives about -25 dBm at the load with harmonics under
-55 dBm; the idle with en high within 0.05 % of a copy without the enable devices.
