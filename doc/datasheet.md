# Aucab datasheet

Aucab is a 2.45 GHz single-ended CMOS power amplifier hard macro on SKY130 for a low-power radio.
It delivers 12 dBm into 50 ohm at a PAE of 23.11 % or better over process, a 3.0 to
3.6 V supply and -40 to 85 C, on the extracted layout of its five leaves (large bench, the locked
corners and the row at ss_hot and 3.6 V). A thin-oxide common-source device under a
thick-oxide common-gate device idles near class B at 4 mA. A two-stage subthreshold adaptive bias senses the RF
at the gate and raises the gate's mean as the drive rises, so the stage moves toward class A and the
gain expands by up to 1.4 dB (large bench, extracted) instead of compressing at 12 dBm, except at
ss_hot, where it compresses by 0.8 dB there. A replica of the stage sets the idle
current from a 10 uA reference, and a 4-bit trim, set once on the tester, holds it within 10 % of
4 mA. A static enable pin, en, turns the macro off to a few nanoamperes between bursts, and back on
within half a microsecond. The input and output L-match networks are outside the macro.

## Sources of the figures

Every figure below names its source and its run.

- **extracted**: the five drawn leaves as Magic extracts them, capacitance only, fingers merged,
  under the SPICE levels, with the drawn vcas route (0.25 nH, 48 fF) in the benches' fixture and
  both networks modelled. Run: `signoff run signoff/aucab.toml --release` in the work tree on the
  drawn-macro release (2026-12-24), the bench named in each row, on a part trimmed by the product
  procedure at 27 C and 3.3 V. Every bench but `make ground`, `make macro-ground` and the macro's
  own rows has the macro's vss on an ideal ground. signoff's own tables call these netlists
  "configured".
- **macro**: the drawn macro's own flat extraction (every leaf and the top level), with its ground
  route's resistance in series and the package in place. Run: `signoff run
  signoff/aucab_macro.toml --release` of the same release.
- **model**: the Verilog-A model, fitted at each corner by the model bench of the same run.
- **schematic**: the leaf schematics alone (named where used).

Min and max are over the five corners of the table below, and typ is tt. The corners pair the
process with the passives: slow with high resistance and capacitance, fast with low.

| corner | process | vdd | temperature |
|---|---|---|---|
| tt | typical | 3.3 V | 27 C |
| ss_cold | slow | 3.0 V | -40 C |
| ss_hot | slow | 3.0 V | 85 C |
| ff_cold | fast | 3.6 V | -40 C |
| ff_hot | fast | 3.6 V | 85 C |

## Block diagram

```
 50 ohm source                 vdd (3.0-3.6 V)                      drain feed (same voltage)
      |                          |                                          |
  [match_in]              [cascode_divider]--vcas--+---------+     [match_out: choke + series C]--50 ohm
      |                                            |         |              |
    rfin --Cin--+--Rgs-- [pa_stage: CS nfet_01v8 under CG g5v0d10v5, Rf-Cf] --- rfout
                |  \                                         |
                |   Ccl-[clamp]                              |
                +--- [adaptive_bias: M1 sense -> M2 drive] <-- vrep
                                                             |
 iref 10 uA --> [trim_ladder] --ibias--> [replica_mirror: 1/10 copy of the stack, follower loop]
 t3..t0 (static)
 macro = pa_stage + adaptive_bias + replica_mirror + trim_ladder + cascode_divider, all drawn
```

## Key parameters

2.45 GHz, 50 ohm source and load through the networks, trimmed part.

| parameter | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|
| Output power from +3 dBm available | 12.41 | 15.07 | 16.64 | dBm | extracted | function bench |
| PAE at 12 dBm output, all supplies, five corners | 25.07 | 26.82 | 28.53 | % | extracted | large bench |
| PAE at 12 dBm output, worst over every run (ss, 85 C, 3.6 V, high passives) | 23.11 | | | % | extracted | large bench, row pae_ss_hot_3v6 |
| Available input for 12 dBm output | -3.37 | -2.40 | 1.43 | dBm | extracted | large bench |
| Compression at 12 dBm output (negative is expansion) | -1.44 | -1.30 | 0.76 | dB | extracted | large bench |
| Small-signal gain, S21 | 11.42 | 13.17 | 15.06 | dB | extracted | sp bench |
| Output power at +10 dBm available | 13.36 | 16.05 | 17.60 | dBm | extracted | large bench |
| OP1dB | | 15.25 | | dBm | model | model bench |
| PAE at 6 dBm output | | 12.29 | | % | model | model bench |
| Idle drain current after trim (9 supply and temperature points at tt, ss_cold, ff_cold) | 3.906 | 3.93 | 4.047 | mA | extracted | idle bench |
| Quiescent power, RF off | | 15.30 | | mW | extracted | idle bench |
| Model output at the core's 12 dBm point, error | 0.012 | 0.074 | 0.140 | dB | model against extracted | model bench |
| Off current (vdd and drain feed), en low | 0.17 | 0.44 | 4.07 | nA | extracted | off bench |
| Wake time from en rising | 0.28 | 0.35 | 0.44 | us | extracted | off bench |

## Pins

| pin | direction | level | description |
|---|---|---|---|
| rfin | in | RF | RF input, DC-blocked inside by Cin; match_in from the 50 ohm source |
| rfout | out | RF | cascode drain; fed from the drain feed through match_out's choke, to 50 ohm through its series capacitor |
| vdd | supply | 3.0 to 3.6 V | bias blocks and cascode divider |
| vss | ground | 0 V | the one ground; taps the substrate |
| iref | in | 10 uA | reference current into an nMOS diode |
| t0 t1 t2 t3 | in | 0 or vdd, static | trim code, t0 least significant; code 0000 gives the least idle current |
| en | in | 0 or vdd, static | enable: high is on; low turns the macro off to leakage |

The drain feed is not a pin of the macro. It is the supply of match_out's choke, at the same voltage
as vdd, and it carries the stage's drain current, 3.93 mA idle at tt. The vdd pin takes 0.71 mA at
idle (quiescent power less the drain current, idle bench at tt), 0.18 mA of it in the cascode
divider. At 12 dBm output both supplies
give 17.3 mA at tt (large bench, extracted); the bench does not split that current between them.

## Macro drawing

![The macro aucab as drawn (layout/aucab_core.tcl)](layout.png)

The macro is 367.2 x 225.5 um (82804 um2) with its origin at the lower left corner. It uses li1 to
met4, and met5 for rfin alone. Its LEF (`make layout` writes build/layout/aucab.lef) has the pins
below and an obstruction over the whole outline on every layer: nothing of the SoC may be routed
over the macro, since the capacitors' met4 top plates and the drain bar (met3 and met4) would take
the coupling straight into the cascode's gate or drain. Keep other RF and switching lines away
from rfin's and rfout's edges.

| pin | layer | edge | position (um) |
|---|---|---|---|
| rfin | met5, 2 um | left | y 82.05 to 84.05 |
| rfout | met3, 5.5 um | right | y 75.5 to 81.0 |
| vdd | met2, 1.5 um | left | y 79.05 to 80.55 |
| vss | met3, 15 um each | bottom | x 221.4 to 236.4, 241.4 to 256.4 and 296.4 to 311.4 |
| vss | met2 | left | y 5.8 to 8.0 and 87.55 to 90.55 |
| en, t0, t1, t2, t3 | met2, 1.2 um | top | x 222.2, 232.2, 238.2, 243.2 and 262.2 (left edges) |
| iref | met2, 1.2 um | top | x 285.35 |

The three bottom vss pins stand on the gain stage's RF ground strap, and they are the ones that
carry the drain current: join all three to the package ground (below). The left vss pins tie the
bias blocks' rails, and every leaf's guard ring taps the same substrate, so vss is one net.

## Absolute maximum ratings

| parameter | max | reason |
|---|---|---|
| Available input power at 2.45 GHz | +3 dBm | Up to +3 dBm every device stays within its rating at every corner (row stress_safe: +3 dBm at ss_cold, +4 at ss_hot, +5 at tt, +6 at ff_cold, +7 at ff_hot; large bench, extracted, each step read after vcas has settled). Above it the thin-oxide CS device sees more than 1.8 V from gate to source, up to 2.21 V at +10 dBm (ss_cold). |
| vdd and drain feed | 3.6 V | vcas is 0.615 vdd, and at 3.6 V the CS drain already peaks at 1.592 V of its 1.8 V rating (ff_hot, +10 dBm held until vcas settles; large bench, extracted). No run went above 3.6 V. |
| Code pins and en | vdd | The switches and the enable's inverters are thick-oxide devices driven between 0 and vdd. |
| Available input power while en changes | none (drive off) | en switched under +3 dBm took the CS device to 1.81 to 1.98 V from gate to drain (review runs on the schematic, R31). With en settled low, +3 dBm is within every rating (off bench rows, extracted). |
| Temperature | 85 C | The highest temperature simulated. |

Device ratings used: nfet_01v8 1.8 V across any pair of terminals; g5v0d10v5 5.5 V gate to drain
and 10.5 V drain to source. At +10 dBm the cascode sees at most 4.50 V gate to drain and 5.47 V
drain to source (ff_cold; large bench, extracted).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd, and the drain feed at the same voltage | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current into iref | | 10 | | uA |
| en and the code pins, static levels | 0 or vdd | | | V |
| en edge, with the RF drive off while en changes | | | 1 | us |
| Available input power | | | +3 | dBm |
| Source and load impedance, outside the networks | | 50 | | ohm |
| Inductance from the vss pins to the board's ground, with 0.05 ohm (vdd on up to 1 nH) | | | 0.075 | nH |

## Electrical characteristics

### RF

| parameter | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|
| Small-signal gain S21 at 2.45 GHz | 11.42 | 13.17 | 15.06 | dB | extracted | sp bench |
| Input return loss at 2.45 GHz | 11.5 | 15.9 | 15.9 | dB | extracted | sp bench (its S-parameter file) |
| Output return loss at 2.45 GHz | 4.6 | 6.2 | 10.2 | dB | extracted | sp bench (its S-parameter file) |
| Least Rollett K, 0.5 to 20 GHz, with the drawn route to the divider | 1.775 | 2.177 | 2.620 | | extracted | sp bench |
| Least Rollett K, 0.5 to 20 GHz, vss on 0.2 nH and 0.05 ohm, vdd on 1 nH (out of reach, R25) | -0.12 | 0.15 | 0.52 | | extracted | sp bench |
| Small-signal gain on that package | 11.32 | 12.89 | 14.31 | dB | extracted | sp bench |
| Largest vss bond inductance with K above 1 at every corner | | | 0.075 | nH | extracted, macro | make ground, make macro-ground |
| Greatest abs(delta), 0.5 to 20 GHz | 0.9978 | 0.9982 | 0.9986 | | extracted | sp bench |
| Least K at code 1111, 0.5 to 10 GHz | 1.686 | 2.005 | 2.380 | | extracted | sp bench |
| Least K at the bias that drive raises (R15), 0.5 to 10 GHz | 1.661 | 1.839 | 2.000 | | extracted | sp bench |
| Output power from +3 dBm available | 12.41 | 15.07 | 16.64 | dBm | extracted | function bench |
| Available input for 12 dBm output | -3.37 | -2.40 | 1.43 | dBm | extracted | large bench |
| PAE at 12 dBm output | 25.07 | 26.82 | 28.53 | % | extracted | large bench |
| PAE at 12 dBm output, ss_hot at 3.6 V | | 23.11 | | % | extracted | large bench |
| Compression at 12 dBm output | -1.44 | -1.30 | 0.76 | dB | extracted | large bench |
| Greatest gain expansion over the sweep | 0.52 | 1.30 | 1.45 | dB | extracted | large bench |
| Output power at +10 dBm available | 13.36 | 16.05 | 17.60 | dBm | extracted | large bench |
| Output network efficiency at 12 dBm output | 87.7 | 89.0 | 90.0 | % | extracted | large bench |
| OP1dB | | 15.25 | | dBm | model | model bench |
| PAE at 6 dBm output | | 12.29 | | % | model | model bench |
| Small-signal gain of the drawn macro on the package, code 1000 | 11.24 | 12.86 | 14.21 | dB | macro | macro bench |
| Least K of the drawn macro on the package, 0.5 to 20 GHz (out of reach, R25) | -0.14 | 0.09 | 0.44 | | macro | macro bench |
| PAE at 12 dBm output of the drawn macro on the package, ss_hot at 3.6 V | | 23.28 | | % | macro | macro_large bench |

K stays above 1 and abs(delta) below 1 at every frequency from 0.5 to 20 GHz, with the route from
the divider to the cascode's gate as drawn (0.25 nH, 48 fF); the cascode's own bypass inside pa_stage
kept that so for routes of 0 to 2 nH before Rd (doc/failures.md, entry 50). abs(delta) comes
close to 1 at 0.5 GHz, where match_in's shunt inductor and match_out's choke reflect almost
everything at both ports.

### Bias

| parameter | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|
| Idle drain current after trim, 9 points (3.0, 3.3, 3.6 V by -40, 27, 85 C) at tt, ss_cold, ff_cold | 3.906 | 3.93 | 4.047 | mA | extracted | idle bench |
| Idle drain current after trim, 20 mismatch samples at tt, ss_cold, ff_cold (4 points each) | 3.894 | | 4.092 | mA | extracted | idle bench |
| Untrimmed idle drain current, code 1000 | 3.862 | 3.927 | 3.927 | mA | extracted | idle bench |
| Untrimmed spread from mismatch, sigma/mean | 2.6 | | 3.5 | % | extracted | idle bench |
| Quiescent power, RF off | | 15.30 | | mW | extracted | idle bench |
| Rise of the CS gate's mean from RF off to +3 dBm | 58.0 | 96.6 | 136.2 | mV | extracted | function bench |
| Replica follower loop phase margin | 71.3 | 71.9 | 72.4 | deg | extracted | loop bench |
| Start-up settling from a 1 us supply ramp, to 5 % | 1.07 | 1.09 | 1.12 | us | extracted | startup bench |
| Replica-to-gain CS Vds gap, 9 points at tt, ss_cold, ff_cold | 6.1 | | 11.05 | mV | extracted | idle bench |
| Peak CS drain voltage, drive up to +10 dBm, read after vcas settles | 0.99 | 1.29 | 1.592 | V | extracted | large bench |
| vcas's mean, +10 dBm against -20 dBm, change | | | 0.73 | mV | extracted | large bench |
| Drain current at +10 dBm available, mean and rms | | 28.6, 40.4 | 33.9, 48.1 | mA | extracted | large bench |

### Shutdown

With en low the replica, its follower, the adaptive bias, the trim ladder's output and the
cascode divider stop, and the gain stage's gates go to vss. The off bench takes each part
through on, off, +3 dBm with en low and on again, at every corner:

| parameter | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|
| Off current, vdd pin and drain feed, en low, RF off, 8 to 10 us after en falls | 0.17 | 0.44 | 4.07 | nA | extracted | off bench |
| Wake: en rising to the drain idle within 5 % and the CS gate within 5 mV | 0.28 | 0.35 | 0.44 | us | extracted | off bench |
| Wake with IREF off while en is low and ramping up over 1 us beside en | 1.02 | 1.05 | 1.10 | us | extracted | off bench (wake_iref deck) |
| CS device peak abs(Vgs), abs(Vgd), en low, +3 dBm available | | 0.96, 0.95 | 1.00, 1.00 | V | extracted | off bench |
| M1 peak abs(Vgs), abs(Vgd), en low, +3 dBm available | | 1.10, 1.08 | 1.10, 1.14 | V | extracted | off bench |
| Cascode peak abs(Vgd), abs(Vds), en low, +3 dBm available | | 3.32, 3.42 | 3.63, 3.72 | V | extracted | off bench |
| abs(S21) at 2.45 GHz, en low | -28.3 | -26.3 | -24.4 | dB | extracted | off bench (off_sp deck) |
| abs(S22) at 2.45 GHz, en low | -4.1 | -3.7 | -3.4 | dB | extracted | off bench (off_sp deck) |

The 10 uA that the host sources into iref still flows with en low, into the reference diode and
on to vss; it is not part of the off current above. A host that turns its reference off with en
gets the slower wake of the third line, set by its own ramp. **The worst off current over every
run** is 6.60 nA, at fast transistors, 85 C and 3.0 V with low passives, one of the crossings that
the off bench ran on the earlier core (doc/crossings.md); among the locked corners of this release
it is 4.07 nA at ff_hot. The slowest wake over every run is 0.47 us (slow transistors, 85 C, 3.6 V,
high passives, earlier core).

## Trim

The tester trims each part once, at 27 C and 3.3 V with RF off, by reading the drain feed's
current at every code. The procedure (`aucab/trim.py`) rejects a table that is reversed or not
monotonic, a reading that is missing, garbled or stale, and a part that no code brings within 5 %
of 4 mA. It then searches for the least code that reads at least 4 mA and keeps the nearer of that
code and the one below it. The chosen code is burnt into the part's static code pins.

    python3 -m aucab.trim readings.txt

The log holds one line per code, the code (decimal, or four binary digits as t3 t2 t1 t0) and the
current in mA. The command prints the chosen code and its reading, and exits with 0 for a trimmed
part, 1 for a rejected part and 2 for a log that can't be read.

The code table at 27 C and 3.3 V, tt (idle bench, extracted):

| code | 0000 | 0001 | 0010 | 0011 | 0100 | 0101 | 0110 | 0111 |
|---|---|---|---|---|---|---|---|---|
| idle drain current, mA | 2.611 | 2.776 | 2.940 | 3.105 | 3.269 | 3.434 | 3.598 | 3.763 |
| **code** | **1000** | **1001** | **1010** | **1011** | **1100** | **1101** | **1110** | **1111** |
| idle drain current, mA | 3.928 | 4.093 | 4.258 | 4.423 | 4.587 | 4.753 | 4.918 | 5.083 |

One code step is 0.165 mA (4.1 % of 4 mA), so the trimmed current is within 2.1 % of 4 mA at 27 C
and 3.3 V. The range at tt, 2.61 to 5.08 mA, runs from 35 % under to 27 % over 4 mA. Every corner and
each of the 20 mismatch samples at tt, ss_cold and ff_cold was trimmed (idle bench). Trimmed codes
were 1000 at tt, ss_cold and ss_hot, and 1001 at ff_cold and ff_hot.

![The trim table at 27 C, 3.3 V, tt](trim_table.png)

## Plots

![Pout, PAE and the adaptive bias's rise against drive at the five corners (extracted, large bench)](large_corners.png)

![Model against the extracted core at tt, five codes (make model-sweeps, on the package-ground release's core)](model_vs_core.png)

![S-parameters, K and abs(delta) against frequency at the five corners (extracted, sp bench)](sparams.png)

## Behavioural model

`model/aucab_pa.va` is a memoryless model of the amplifier with both networks, seen from 50 ohm, for
system simulation: a Rapp saturating transfer with an expansion term for the adaptive bias, and a
supply current that joins the idle current to a class-B current. It has the macro's en pin: with
en low it draws 6 nA and passes -26 dB of its input (not fitted; rounded from the off bench), and
it switches at once. Its gain, saturation and supply
current follow the trim code through the idle current. `model/corners.spice` holds the parameter
set fitted at each corner. The model's output at the core's 12 dBm point is within 0.14 dB at every
corner, and at three codes that the fit never saw it is within 0.10 dB at tt. It carries no memory,
no AM-to-PM and no port mismatch. doc/model.md gives its equations, parameters and limits, and
doc/model_sweeps.md its sweeps at all sixteen codes.

| model figure, trimmed code, fitted at each corner | min | typ | max | unit | run |
|---|---|---|---|---|---|
| Output power from +3 dBm available | 12.54 | 15.17 | 16.69 | dBm | model bench |
| Small-signal gain | 11.10 | 12.88 | 14.75 | dB | model bench |
| PAE at 12 dBm output | 25.27 | 27.13 | 28.97 | % | model bench |
| Error at the core's 12 dBm point | 0.012 | 0.074 | 0.140 | dB | model bench |

## Electromigration

The straps on the gain stage's drain and source path are sized for the drain current at +10 dBm
available, 34.0 mA mean and 49.3 mA rms (ff_cold, held until vcas settles; large bench, extracted,
first release; 33.9 and 48.1 mA in this release's run),
at the kit's current-density limits at a 90 C junction (its technology LEF: 2.8 mA/um average on
met1 and met2, 6.8 mA/um on met3 and met4, and per cut on the vias). Every strap is at least 1.5
times under its limit there (doc/layout.md gives each strap). At the absolute-maximum input,
+3 dBm, the drain draws 27.9 mA mean at ff_cold. The kit gives no limit for li, which carries up to
1.7 mA/um along the cascode's fingers. No lifetime was computed, and the limits do not cover
junction temperatures above 90 C.

## Integration

- **Networks.** match_in is a 0.53 pF series MIM (W = L = 16 um) and a 4.75 nH shunt inductor to
  ground. match_out is a 3.5 nH choke from the drain feed to rfout and a 1.295 pF series MIM
  (W = L = 25.3 um) to the load, which presents a 90 ohm load line at the drain. Both inductors were
  simulated with Q = 15, which costs 10 to 12 % of the output power in match_out (network efficiency
  87.7 to 90.0 %). Both networks were tuned to the extracted core. An inductor of other Q or value
  moves the gain, the 12 dBm point and the PAE, so the networks must be rebuilt to these values.
- **Drain feed.** The drain current reaches rfout only through match_out's choke, from a supply at
  vdd's voltage. Decouple it at the choke. The drain alone draws 28.6 mA at +10 dBm available at
  tt and 33.9 mA at ff_cold (large bench, extracted).
- **vcas route.** The route from cascode_divider to pa_stage's vcas pin is drawn inside the macro:
  about 250 um, 0.25 nH by hand and 48 fF in the macro's extraction, which the benches' fixture
  carries (row stability_k_route). pa_stage carries the cascode's RF ground itself (Cvb, 10.9 pF,
  behind Rv, 100 ohm), so the route does not set the stability: K stayed 1.60 at ff_cold for routes
  of 0 to 2 nH (development runs before Rd, doc/failures.md, entry 50). The divider's own bypass Cb
  sits behind Rb (1.41 kohm), so it filters supply ripple and stays off RF.
- **Ground.** The macro's vss carries the stage's RF return to the board's ground, where the
  networks, the source and the load return. The inductance between the two must be at most
  0.075 nH (with 0.05 ohm in series, and vdd on up to 1 nH and 0.1 ohm with the board's
  decoupling beside the package). Up to 0.075 nH the least K from 0.5 to 20 GHz stays above 1 at
  every corner; at 0.1 nH it is 0.52 at ff_cold, and at 0.2 nH, a few wire bonds, -0.10 at 5.8 GHz
  (`make ground` on the package-ground release's core; doc/failures.md, entry 66). The macro's own extraction
  gives the same limit: K 1.084 at ff_cold on 0.075 nH, 0.481 on 0.1 nH and -0.141 on 0.2 nH
  (`make macro-ground`, benches/sweeps/macro_ground.py; doc/layout.md). That asks for flip-chip bumps or an exposed
  pad with many down-bonds. The gain barely shows it (0.8 dB lower at ff_cold on 0.2 nH), so a
  gain test of an assembled part does not prove it stable. With 50 ohm at both networks the part
  on 0.2 nH still gives 12 dBm at 23.28 % PAE at ss_hot and 3.6 V (the drawn macro, row macro_pae),
  against 23.11 % for the leaves on an ideal ground (row pae_ss_hot_3v6), and neither that run nor
  the same deck at ff_cold shows power off the harmonics within 77.9 dB of the whole output
  (benches/sweeps/spurious.py; doc/r25_attempts/macro.md). K below 1 still allows an oscillation
  under another source or load, an antenna's mismatch say, so 0.075 nH stays the limit. Rd in pa_stage damps the cascode
  gate's return and sets this limit; the part as first released was not stable on 0.025 nH. In
  the review of the first cut (R16, sp deck on the schematic), 0.5 ohm and 50 pH in the CS source
  return cost 0.3 dB of gain at ss_hot, so the CS ground strap must reach the package ground
  directly.
- **Resistance is not extracted.** The extraction carries capacitance only, so the resistance of
  the CS and CG gate and drain straps is not in any figure. The straps are drawn wide and short.
- **Enable.** Drive en like the code pins, to 0 or vdd, with edges of 1 us or faster (the benches
  use a 1 ns edge through 1 kohm and 1 pF; adaptive_bias's inverter switches at 1.51 V with vdd at
  3.3 V, block run at tt on the schematic). Switch en only with the RF drive off, then apply the
  drive: en rising or falling under +3 dBm took the CS device to 1.81 to 1.98 V from gate to
  drain in the review's runs (R31), and en held between the rails or ramped over 10 us or more
  took its drain past 1.8 V with no drive at all (R32). With en settled low the input may carry
  up to +3 dBm. en must not float, since nothing inside pulls it to either rail.
- **Static pins.** t0 to t3 and en drive thick-oxide gates only and draw no DC current. Drive
  them to 0 or to the macro's own vdd, so from 1.8 V logic through a level shifter on vdd. The
  code is static: change it only with the RF drive off, as for en.
- **iref.** Source 10 uA into iref from the SoC's bias block, referred to vdd. The pin sits at
  1.57 to 1.79 V over the corners (ff_hot to ss_cold; benches/blocks/iref_pin.sp, extracted
  trim_ladder), so the source needs about 2 V of compliance above vss with vdd at 3.0 V. The
  benches drive it from an ideal source.
- **ESD.** The macro holds no ESD protection. Each pin's pad needs the following (review R29):

  | pin | swing in use | requirement at the pad |
  |---|---|---|
  | rfout | 0 to about 4.8 V at the 12 dBm point at 3.0 V, 5.4 V at 3.6 V, 7.3 V at +10 dBm available | no diode to vdd, which would conduct at vdd + 0.6 V and clip the output; a discharge path that stays off below about 7.5 V and holds the pin under the cascode's 10.5 V drain rating, such as the off-chip choke to a clamped feed with a stacked clamp to vss |
  | rfin | the drive, at 0 V DC through match_in's shunt inductor | the pad's primary clamp to the pad ring, with Cin (in pa_stage) as the series element to the thin-oxide CS gate, whose own clamp is AC-coupled |
  | vdd, vss | supply and ground | the pad ring's supply clamp between vdd and vss; vss pins to the package ground as above |
  | iref, t0 to t3, en | static, 0 to vdd | normally on-chip nets from the SoC; if padded, a standard input clamp to vdd and vss |
- **Placement.** The replica's CS row is in line with the gain device's inside the macro (centroids
  159.6 um apart, doc/layout.md), so nothing about the placement is left to the integrator.

## Logic

Aucab has no logic. The code pins drive the trim switches directly, and nothing is clocked or
synthesised, so no logic bench, reset test, OpenROAD flow or logic fault applies.

## Not run

- Resistance extraction (capacitance only), and inductance of the layout.
- Noise. ngspice has no periodic noise analysis, and no noise figure or phase noise is claimed.
- Harmonics and spectral mask, AM-to-PM, and modulated signals.
- The ground bond's resistance beyond 0.05 ohm, and mutual inductance between the bonds (every
  bond is a lone inductance in the fixture).
- Supplies above 3.6 V and temperatures outside -40 to 85 C. Seven crossings of process, passives,
  supply and temperature beyond the five corners were run outside CI on the earlier core, before
  Rd, Cb and Rb, and all seven met every row of the specification then (doc/crossings.md); they
  were not rerun on this release's core.
- Device ratings during supply ramps were run outside CI only, for the CS device, M1 and the
  cascode (1 us ramps up and down, RF off, five corners; `make powerup`, doc/sweeps.md). All
  stayed within their ratings, the CS gate at 0.91 V at most (ss_cold, run on this release's core). The other devices were not
  watched, and no ramp faster than 1 us was run.
- ESD and ageing.
