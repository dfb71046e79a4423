# Aucab: 2.45 GHz CMOS power amplifier on SKY130

Aucab is a single-ended CMOS power amplifier hard macro for a low-power 2.45 GHz radio, on
SKY130. It delivers 12 dBm into 50 ohm at 20 % PAE or better, from a 3.0 to 3.6 V supply over
-40 to 85 C. A cascode stage (thin-oxide common source under a thick-oxide common gate) idles near
class B at 4 mA; a two-stage subthreshold adaptive bias raises its gate as the drive rises, moving
it toward class A, so the stage is efficient at back-off and stays linear at 12 dBm. A replica of
the stage sets the idle current from a 10 uA reference, and a 4-bit production trim, with the
tester's procedure in Python (`aucab/trim.py`), sets it to 4 mA within 10 % at every corner. A
static enable pin, en, turns the macro off to a few nanoamperes between bursts and back on within
half a microsecond.

**Status: built to the specification, with a shutdown mode, on a package ground, and drawn
whole; fourth release cut.** The five leaves and the macro's top cell `aucab` are laid out by
one Magic script, clean in DRC and LVS as leaves and as one macro, with its pins on metal at the
edges and its LEF; every bench of the whole amplifier simulates the five leaves' extractions,
and the macro's own rows run on its flat extraction. The networks are modelled. The cascode
has its own RF ground inside pa_stage, damped by Rd so that a bond inductance in the macro's
vss does not make the part oscillate: K holds to 20 GHz at every corner with up to 0.075 nH
from vss to the board's ground, a condition of use. A static enable pin, en, stops every bias
path. A Verilog-A model (OpenVAF), fitted at every corner on the extracted core, carries the
power sweeps. The release run of 2026-12-24 (`signoff run --release`, work tree) ends "SIGNOFF
PASS aucab_core" for the five drawn leaves, and "SIGNOFF OPEN" for aucab_macro and aucab:
each of them is **not signed off**, with only out-of-reach rows open (macro_k; cs_vgs_peak,
cs_vgd_peak and stability_k_package), each after three recorded attempts and listed in
`signoff/pending`. The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 bench: 50 ohm source          VDD (3.0-3.6 V)                    drain feed (own source, same volts)
          |                      |                                          |
      [match_in]        en-[cascode_divider]---drawn route--vcas--+  [match_out: choke Lch + series C]--50 ohm
      Cs + shunt Lin        pMOS header, 13 res_high_po       |     |             |
          |                                                   Rv    |             |
          |                                              cg --+-- Cvb 10.9 pF     |
          |                                                   v     |             |
        rfin --Cin-- g --Rgs-- [pa_stage: CS nfet_01v8 240 um under CG g5v0d10v5 1200 um, Rf-Cf]-- d = rfout
                     ^ \  \                                         |
               Rg vg1   |  Ccl-[anti-parallel clamp]                 |
                        Cs (sense)                                   |
                  en-[adaptive_bias: M1 sense -> p-mirror -> M2 drive] <-- vrep
                                                                     |
 IREF 10 uA --> [trim_ladder] --ibias (30 uA x k)--> [replica_mirror: 1/10 CS, 25/240 CG, folded cascode,
 t3..t0 (static, 0 or VDD)  ^                      ^  follower closes the diode; x14 p-mirror from ibias]
 en (static, high is on) ---+----------------------+  (en low: ladder output cut, mirror and follower off,
                                                       vg1 and g to vss, divider header open, vcas to vss)
 the five leaves and the top cell are drawn; match_in and match_out are modelled, not drawn
```

## Results

From `signoff run --release` on `signoff/aucab.toml`, `signoff/aucab_core.toml` and
`signoff/aucab_macro.toml` in the work tree (2026-12-24, the drawn-macro release), the tables
`build/signoff/*/spec/table.md` of that run. Every bench there has the macro's vss on an ideal
ground except the sp bench's package pass and the macro's own rows. The tables are the release
run's; CI runs the same three configurations without `--release` and prints its own time at
its end. Source: **extracted** means the five leaves as Magic extracts them (capacitance only,
fingers merged) under the SPICE levels, with the drawn vcas route in the benches' fixture;
**macro** means the whole macro's own flat extraction. The worst corner is named.

| figure | worst | limit | corner | source | run |
|---|---|---|---|---|---|
| Pout from +3 dBm available, typical (function_tt) | 15.07 dBm | at least 12 | tt | extracted | function bench |
| Pout from +3 dBm available (function) | 12.41 dBm | at least 12 | ss_hot | extracted | function bench |
| Rise of the CS gate's mean, RF off to +3 dBm (adaptive) | 58.0 mV (96.6 at tt) | at least 50 | ff_cold | extracted | function bench |
| Small-signal gain, networks in place | 11.42 dB | at least 10 | ss_hot | extracted | sp bench |
| Small-signal gain of the drawn core, code 1000 (core_gain) | 11.42 dB | at least 10 | ss_hot | extracted | core bench |
| Compression at 12 dBm out (negative: expansion) | 0.76 dB | at most 1 | ss_hot | extracted | large bench |
| PAE at 12 dBm out, all supplies | 25.07 % | at least 20 | ss_hot | extracted | large bench |
| Peak CS drain voltage, drive to +10 dBm, read after vcas settles | 1.592 V | at most 1.8 | ff_hot | extracted | large bench |
| Idle drain current after trim, 9 supply and temperature points | 3.906 mA | 3.6 to 4.4 | tt, -40 C, 3.0 V | extracted | idle bench |
| Idle drain current after trim, 20 mismatch samples | 3.910 mA | 3.6 to 4.4 | tt, -40 C, 3.0 V, sample 11 | extracted | idle bench |
| Untrimmed idle current, code 1000 (reported) | 3.862 to 3.927 mA | none | five corners | extracted | idle bench |
| Untrimmed spread from mismatch, sigma/mean (reported) | 3.3 % | none | tt, -40 C, 3.0 V | extracted | idle bench |
| Rollett K, 0.5 to 10 GHz | 1.775 | above 1 | ff_cold | extracted | sp bench |
| abs(delta), 0.5 to 10 GHz | 0.9986 | below 1 | ff_hot | extracted | sp bench |
| Replica follower loop phase margin | 71.3 deg | at least 45 | ff_cold | extracted | loop bench |
| Start-up settling from a 1 us supply ramp | 1.12 us | at most 20 | ss_cold | extracted | startup bench |
| Quiescent power, typical | 15.30 mW | at most 28 | tt | extracted | idle bench |
| Model agreement at the 12 dBm point, abs(model Pout less 12 dBm) | 0.14 dB | at most 0.5 | ss_hot | model against extracted | model bench |
| PAE at 6 dBm out (stretch) | 12.29 % | at least 10 | tt | model | model bench |
| OP1dB (stretch) | 15.25 dBm | at least 15 | tt | model | model bench |

The five drawn leaves are clean: zero DRC errors (KLayout deck and Magic's full rules), an LVS
match and an extraction for each, and the layout fault caught (SIGNOFF PASS for `aucab_core`). In
`signoff/aucab.toml` the four circuit faults are caught. Each patch plants its error in the leaf's
schematic and in its layout, since the leaves are simulated as their extractions, and the fault
rebuilds the layout and the extraction: trim_ladder's code pins t2 and t3 swapped, by the trim's
rejection (row trim_accepted); the cascode gate tied to the wrong divider tap, by the model's
output power from +3 dBm (row model_function; 7.26 dBm at tt in a run of the model bench on the
patched copy); the divider's header on the wrong phase of en, which leaves the enabled part with
no idle current, by the trim's rejection (row trim_accepted); and the header's gate left on vss,
by the off current (row off_current; 179 uA at tt in a run of the off bench on the patched copy).

The project's own rows, from the design review (doc/design_review.rst):

| figure | worst | limit | corner | source | run |
|---|---|---|---|---|---|
| R2: replica-to-gain CS Vds gap | 11.05 mV | at most 20 | ff_cold, 85 C, 3.6 V | extracted | idle bench |
| R3: peak abs(Vgs) of the CS device, drive to +10 dBm | 2.21 V, **missed, out of reach** | at most 1.8 | ss_cold | extracted | large bench |
| R3: peak abs(Vgd) of the CS device | 2.06 V, **missed, out of reach** | at most 1.8 | ss_cold | extracted | large bench |
| R3: peak abs(Vgs) of M1 | 1.20 V | at most 1.8 | ss_cold | extracted | large bench |
| R3: peak abs(Vgd) of M1 | 1.47 V | at most 1.8 | ss_cold | extracted | large bench |
| R6, R16: drain capacitance at 2.45 GHz | 0.696 pF | at most 1.2 | ss_hot | extracted | drain bench |
| R7: idle after trim, 20 mismatch samples at ss_cold and ff_cold | 3.894 mA | 3.6 to 4.4 | ff_cold, -40 C, 3.6 V, sample 8 | extracted | idle bench |
| R12: Rollett K at code 1111 | 1.686 | above 1 | ff_cold | extracted | sp bench |
| R15: K at the bias that drive raises | 1.661 | above 1 | ff_cold | extracted | sp bench |
| R15: abs(delta) at the bias that drive raises | 0.9986 | below 1 | ff_hot | extracted | sp bench |
| R17: highest drive within every rating | +3 dBm | at least +3 | ss_cold | extracted | large bench |
| R18: peak abs(Vgd) of the cascode | 4.50 V | at most 5.5 | ff_cold | extracted | large bench |
| R18: peak abs(Vds) of the cascode | 5.47 V | at most 10.5 | ff_cold | extracted | large bench |
| R20: Rollett K, 0.5 to 20 GHz, with the drawn route to the divider (0.25 nH, 48 fF) | 1.775 | above 1 | ff_cold | extracted | sp bench |
| R25: Rollett K, 0.5 to 20 GHz, vss on 0.2 nH and 0.05 ohm, vdd on 1 nH | -0.12, **missed, out of reach** | above 1 | ff_cold | extracted | sp bench |
| R25: gain at 2.45 GHz on the same package | 11.32 dB | at least 10 | ss_hot | extracted | sp bench |
| R21: PAE at 12 dBm out at ss_hot and 3.6 V | 23.11 % | at least 20 | ss_hot, 3.6 V | extracted | large bench |
| The trim accepts the part | every corner | no rejection | | extracted | idle bench |
| The model's Pout from +3 dBm available | 12.54 dBm | at least 12 | ss_hot | model | model bench |
| The model's small-signal gain | 11.10 dB | at least 10 | ss_hot | model | model bench |
| The model's PAE at 12 dBm out | 25.26 % | at least 20 | ff_hot | model | model bench |

The shutdown mode's rows (project rows, every corner; off bench: on, en low for 11.5 us with a
burst of +3 dBm, en high again, then S-parameters with en low):

| figure | worst | limit | corner | source | run |
|---|---|---|---|---|---|
| Off current, vdd pin and drain feed, en low, RF off (off_current) | 4.07 nA | at most 1000 | ff_hot | extracted | off bench |
| Wake, en rising to the drain idle within 5 % and g within 5 mV (wake_time) | 0.439 us | at most 5 | ss_hot | extracted | off bench |
| Peak abs(Vgs), abs(Vgd) of the CS device, en low, +3 dBm available | 1.00 V, 1.00 V | at most 1.8 | ss_cold | extracted | off bench |
| Peak abs(Vgs), abs(Vgd) of M1, en low, +3 dBm available | 1.10 V (tt), 1.14 V (ss_cold) | at most 1.8 | | extracted | off bench |
| Peak abs(Vgd), abs(Vds) of the cascode, en low, +3 dBm available | 3.63 V (ff_hot), 3.72 V (ff_cold) | 5.5, 10.5 | | extracted | off bench |
| abs(S21) with en low, 2.45 GHz (stretch, reported) | -24.4 to -28.3 dB | none | | extracted | off bench |
| abs(S22) with en low, 2.45 GHz (stretch, reported) | -3.4 to -4.1 dB | none | | extracted | off bench |
| Wake with IREF off while en is low, ramping up over 1 us beside en (printed, no row) | 1.10 us | none | ss_hot | extracted | off bench |

Over the seven crossings, run on the earlier core (doc/crossings.md), the largest off current was
6.60 nA (ff, 85 C, 3.0 V, low passives) and the slowest wake 0.47 us. The 10 uA that the host puts into iref still
flows, to vss, with en low. en must change with the RF drive off: in the review of the mode, en
switched under +3 dBm took the CS device to 1.81 to 1.98 V from gate to drain (R31, review runs on
the schematic, not in CI).

The drawn macro's own rows (signoff/aucab_macro.toml; its own flat extraction between the two
networks, vss on 0.2 nH and 0.05 ohm and vdd on 1 nH and 0.1 ohm, the top level's ground route in
series):

| figure | worst | limit | corner | source | run |
|---|---|---|---|---|---|
| abs(S21) at 2.45 GHz, code 1000 (macro_gain, locked) | 11.24 dB | at least 10 | ss_hot | macro | macro bench |
| R25: Rollett K, 0.5 to 20 GHz (macro_k) | -0.14, **missed, out of reach** | above 1 | ff_cold | macro | macro bench |
| R21: PAE at 12 dBm out, trimmed, ss_hot at 3.6 V (macro_pae) | 23.28 % | at least 20 | ss_hot, 3.6 V | macro | macro_large bench |

The macro is clean in DRC (KLayout deck and Magic's full rules) and LVS as one cell against
netlists/aucab.spice over the leaves' netlists, its LEF passes signoff's check, and its planted
fault (the vrep route left open at the top level) is caught by LVS. On the macro's own extraction,
K stays above 1 at every corner up to 0.075 nH of ground bond, as for the leaves (`make
macro-ground`).

Other figures of the same run, for the datasheet (extracted, large bench): output at the 12 dBm
point needs -3.37 (ff_cold) to +1.43 dBm (ss_hot) available; saturated output at +10 dBm 13.4
(ss_hot) to 17.6 dBm (ff_cold); expansion up to 1.45 dB (ff_hot); output network efficiency 87.7
to 90.0 %; small-signal gain 11.4 to 15.1 dB (sp bench); drain capacitance 0.640 to 0.696 pF
(drain bench). The drain current at +10 dBm, after vcas has settled, is 33.9 mA mean and 48.1 mA
rms at ff_cold, under the 34.0 and 49.3 mA that the straps are sized for (doc/layout.md).

Rd, the damping that the package ground needs, cost the part at ss_hot, at the package-ground
release: 0.49 dB of gain, 1.0 dB of output from +3 dBm, and PAE at the 12 dBm point fell from
27.71 to 25.01 % at 3.0 V and from 24.29 to 23.09 % at 3.6 V. Its compression at the 12 dBm point
at ss_hot is 0.76 dB in this release, where the adaptive bias still held an expansion before Rd.

**The worst PAE over every run on this core** is 23.11 %, at slow transistors, high passives, 85 C
and 3.6 V (row pae_ss_hot_3v6, large bench of the same run). The locked corners' worst is 25.07 %
(ss_hot). The drawn macro on the package gives 23.28 % at the same point (row macro_pae). That run
was not checked for oscillation beyond its figures, and K on that package is below 1 (R25). The
crossings (doc/crossings.md) were run on an earlier core and not repeated on this one, so this
worst covers the locked corners and those rows only.

![Pout, PAE and the adaptive bias's rise against drive at the five corners](doc/large_corners.png)

![The trim table a tester reads at 27 C, 3.3 V](doc/trim_table.png)

The plots are drawn by `doc/plots.py` (`make plots`) from that run's records.

### Behavioural model

`model/aucab_pa.va` is a memoryless Rapp transfer with an expansion term for the adaptive bias and
a supply-current term, whose gain, saturation and current follow the idle current and the trim
code (doc/model.md). The model bench fits it at each corner from its own runs of the extracted core
and compares it at the 12 dBm point: within 0.14 dB at every corner (model against extracted, model
bench of the run above). `model/corners.spice` holds the five fitted parameter sets, and `make
model-sweeps` runs them at all sixteen codes (doc/model_sweeps.md); `doc/model_plot.py` draws the
plot below from that run. The sweeps, the cards and the plot are from the core before Cvb, the
stiff divider, the wider straps and the shutdown mode, and were not rerun; the model bench, which
refits at every run, is. The model has the macro's en pin (doc/model.md).

![Model against the extracted core at tt](doc/model_vs_core.png)

### Logic

Aucab has no logic. The code pins drive the trim switches directly, and nothing is clocked or
synthesised, so the specification's logic items (a self-checking bench, the reset test in Icarus,
the OpenROAD flow and a planted logic fault) do not apply.

### Absolute maximum input

+3 dBm available at 2.45 GHz, set by the slow, cold corner. Up to that drive every device stays
within its rating at every corner (large bench: +3 dBm at ss_cold, +4 at ss_hot, +5 at tt, +6 at
ff_cold, +7 at ff_hot; each step read after vcas has settled); above it the thin-oxide CS device
sees more than 1.8 V from gate to source, up to 2.21 V at +10 dBm. The function rows drive +3 dBm,
which is at this maximum, not above it. The gate clamp of R3 holds the sense device M1 to 1.47 V at
+10 dBm; the CS rows stay open, out of reach on three recorded attempts (signoff/pending,
doc/r3_attempts, doc/failures.md entries 21 to 23).

## Layout

![The macro aucab](doc/layout.png)

One Magic script (`layout/aucab_core.tcl`, `make layout`) draws the five leaves from the kit's
device generators and places and wires them in the top cell `aucab`, 367.2 x 225.5 um (82804 um2),
with its LEF (doc/layout.md). The replica's CS row is in line with the gain device's, 159.6 um
between centroids. The three vss pins that carry the drain current stand on pa_stage's RF ground
strap at the bottom edge, rfin and vdd leave on the left, rfout on the right, and the static pins
along the top. The straps on the stage's drain and source path are sized for the drain current at
+10 dBm, each at least 1.5 times under the kit's current-density limit at 90 C, and the top level
adds only 3 um of met3 to that path (doc/layout.md). The picture is drawn from the built GDS by
`doc/layout_plot.py`.

### Integration

- The macro's vss must reach the board's ground, where the networks, the source and the load
  return, through at most 0.075 nH (with 0.05 ohm; vdd on up to 1 nH). Up to there the least K from
  0.5 to 20 GHz stays above 1 at every corner; on 0.2 nH, a few wire bonds, it is -0.10 at 5.8 GHz
  at ff_cold while the gain moves only 0.8 dB (`make ground`, extracted; doc/failures.md, entry
  66). The CS ground strap must reach the package ground directly: in the review of the first cut
  (R16, schematic), 0.5 ohm and 50 pH in the CS source return cost 0.3 dB at ss_hot.
- match_in is a 0.53 pF series MIM and a 4.75 nH shunt inductor; match_out is a 3.5 nH choke from the
  drain feed and a 1.295 pF series MIM to the load (90 ohm load line). Both inductors are modelled
  with Q = 15; both networks were tuned to the extracted core.
- The extraction carries capacitance only: the resistance of the CS and CG gate and drain straps is
  not in it, so those straps are wide and short.
- The route from cascode_divider to pa_stage's vcas pin is drawn, about 250 um; the benches' fixture
  carries its 0.25 nH (by hand) and 48 fF (extracted), which Magic's extraction of the leaves lacks
  (row stability_k_route). pa_stage holds the cascode's RF ground itself (Cvb behind Rv, returned
  through Rd), so K stayed above 1 to 20 GHz for routes of 0 to 2 nH in development runs before Rd
  (doc/failures.md, entry 50).
  The divider's own bypass Cb (5.4 pF) sits behind Rb (1.41 kohm), which keeps it off RF: 10 mV of
  supply ripple at 1 MHz leaves 5.5 mV on vcas (div_ripple deck, tt, schematic).
- Nothing may be routed over the macro (its LEF obstructs every layer). The macro holds no ESD
  protection: the datasheet's integration note gives each pin's requirement (rfout must not have a
  diode to vdd at its pad, since it swings to 7.3 V at +10 dBm), and how the static pins and iref
  are driven.

## Signals

| pin | direction | domain | description |
|---|---|---|---|
| rfin | in | RF | RF input; DC-blocked inside (Cin); match_in from 50 ohm |
| rfout | out | RF | cascode drain; fed from the drain-feed supply through match_out's choke, to 50 ohm through its series capacitor |
| vdd | supply | 3.0 to 3.6 V | bias blocks and cascode divider |
| vss | ground | | the one ground; taps the substrate |
| iref | in | 10 uA | reference current into an nMOS diode; it still flows, to vss, with en low |
| t0 t1 t2 t3 | in | static, 0 or vdd | trim code, t0 least significant; code 0000 least idle current |
| en | in | static, 0 or vdd | enable, high is on; low turns the macro off to leakage (a few nA) |

## Where things live

| view | where |
|---|---|
| leaf schematics (xschem, drawn by hand) and symbols | `cells/*.sch`, `cells/*.sym` |
| layout of the five leaves and the macro | `layout/aucab_core.tcl` (one Magic script; `make layout` writes build/layout/, the macro's LEF too) |
| SPICE levels | `netlists/aucab_core.spice` (drawn core), `netlists/aucab.spice` (the macro), kit devices and project cells only |
| networks (modelled), package and route | `benches/match_in.spice`, `benches/match_out.spice`; `benches/board.spice` (the networks, the pins' drivers and the package's bonds), `benches/fixture.spice` with `benches/routed.spice` (the macro's netlist with the drawn route to the divider), `benches/macro_fixture.spice` with `benches/macro_routed.spice` (the macro's own extraction with its ground route's resistance) |
| benches | `benches/*.sp` (plain decks; the shutdown mode's are `off.sp`, `off_sp.sp` and `wake_iref.sp`), `benches/trimmed.py` (trim, then a deck), `benches/idle.py`, `benches/tester.py` (the simulated tester), `benches/merged.py` (merges an extraction's fingers) |
| block benches | `benches/blocks/*.sp` |
| product Python | `aucab/trim.py` (the tester's procedure and its command line), `aucab/rf.py` and `aucab/bias.py` (figure extractors) |
| behavioural model | `model/aucab_pa.va` (Verilog-A), `model/fit.py` (the fit), `model/corners.spice` (fitted cards, generated), `benches/model_bench.py` and `benches/model.sp` (the model bench) |
| sign-off | `signoff/aucab.toml` (the whole amplifier), `signoff/aucab_core.toml` (the five drawn leaves), `signoff/aucab_macro.toml` (the drawn macro), copies of the lock, `signoff/pending` |
| planted faults | `tests/faults/*.patch` |
| docs | `doc/datasheet.md`, `doc/design.md`, `doc/model.md`, `doc/layout.md`, `doc/design_review.rst` (review table), `doc/failures.md`, `doc/r3_attempts/` and `doc/r25_attempts/` (the out-of-reach rows' three records each), `doc/sweeps.md`, `doc/model_sweeps.md` (generated), `doc/crossings.md` |

## Set up and test

Sign-off uses `signoff`, a command that this project needs and does not ship: it must be on the
machine, with ngspice (and libngspice), OpenVAF, xschem, Magic, netgen, KLayout and the SKY130 kit
under `PDK_ROOT`. Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, and SIGNOFF FAIL that something else failed.

On a fresh machine of that kind, one command does the set-up and passes the tests (it is what CI
runs, and prints its own time):

    bash .ci/run

and one runs the main job, the whole amplifier at typical (function and large benches, trimmed;
prints Pout, PAE and compression):

    make setup sim

The main job builds what the configuration loads (netlists, layout, extraction and the compiled
model) and keeps each bench's run in `build/sim/`. It exits 0 once both benches have printed their
figures, even where a row misses its limit (the large bench's two out-of-reach R3 rows), and fails
when a bench could not run or left a row without its figure. Judging the rows is the test
command's job. CI runs the main job once on its clean checkout before `make check`, and fails if
either fails.

`make check` is the test command itself: netlists from the schematics, the layout and extraction
of the leaves and the macro, the compiled model, `pytest`, then `signoff run` on
`signoff/aucab_core.toml`, `signoff/aucab_macro.toml` and `signoff/aucab.toml`, whole, and the
datasheet's plots drawn once into `build/plots`. A release is `signoff run --release` on the three
configurations; it allows nothing open but rows that three recorded attempts show out of reach. `make loadline` and `make vcas` run the sweeps
recorded in doc/sweeps.md, `make crossings` the crossings recorded in doc/crossings.md, `make
model-sweeps` the model's sweeps recorded in doc/model_sweeps.md, `make powerup` the power-up and
power-down stress recorded in doc/sweeps.md, `make ground` the sweep of the vss bond and the changes tried for it
(doc/failures.md, entry 66, and doc/r25_attempts), `make macro-ground` the same sweep on the
macro's own extraction (doc/r25_attempts/macro.md), `python3 benches/sweeps/spurious.py` the check
for tones off the harmonics in a large-signal run recorded there, and `make merge-error` the merged extraction's
error recorded in doc/layout.md. `signoff sim benches/package.toml large_package --corner ss_hot
--at vdd=3.6` runs the large bench on the package.

On the tester, the trim runs from a log of the sixteen readings (code and drain current in mA, one
line each), and the exit status is 0 for a trimmed part, 1 for a rejected part and 2 for a log that
can't be read:

    python3 -m aucab.trim readings.txt
