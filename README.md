# Aucab: 2.45 GHz CMOS power amplifier on SKY130

Aucab is a single-ended CMOS power amplifier hard macro for a low-power 2.45 GHz radio, on
SKY130. It delivers 12 dBm into 50 ohm at 20 % PAE or better, from a 3.0 to 3.6 V supply over
-40 to 85 C. A cascode stage (thin-oxide common source under a thick-oxide common gate) idles near
class B at 4 mA; a two-stage subthreshold adaptive bias raises its gate as the drive rises, moving
it toward class A, so the stage is efficient at back-off and stays linear at 12 dBm. A replica of
the stage sets the idle current from a 10 uA reference, and a 4-bit production trim, with the
tester's procedure in Python (`aucab/trim.py`), sets it to 4 mA within 10 % at every corner.

**Status: first cut on the schematic.** The whole amplifier works as transistors at every corner;
the layout, the extracted core and the Verilog-A model are not built yet (`signoff/pending`). Every
figure below comes from the schematic (xschem netlists with estimated wire loads), never from an
extracted layout or the model.

## Block diagram

```
 bench: 50 ohm source          VDD (3.0-3.6 V)                    drain feed (own source, same volts)
          |                      |                                          |
      [match_in]            [cascode_divider]--vcas--+--------+     [match_out: choke Lch + series C]--50 ohm
      Cs + shunt Lin        13 res_high_po, 10.9 pF   |        |             |
          |                                           v        |             |
        rfin --Cin-- g --Rgs-- [pa_stage: CS nfet_01v8 240 um under CG g5v0d10v5 1200 um, Rf-Cf]-- d = rfout
                     ^ \                                       |
               Rg vg1   Cs (sense)                             |
                     [adaptive_bias: M1 sense -> p-mirror -> M2 drive] <-- vrep
                                                               |
 IREF 10 uA --> [trim_ladder] --ibias (30 uA x k)--> [replica_mirror: 1/10 CS, 25/240 CG, folded cascode,
 t3..t0 (static, 0 or VDD)                            follower closes the diode; x14 p-mirror from ibias]
 drawn core = pa_stage + adaptive_bias + replica_mirror; match_in and match_out are modelled, not drawn
```

## Results

From the run of `signoff run signoff/aucab.toml` in `.ci/run` (2026-12-23), source **schematic**
for every row; the worst corner is named. The table is `build/signoff/aucab/spec/table.md` of that
run.

| figure | worst | limit | corner | source | run |
|---|---|---|---|---|---|
| Pout from +3 dBm available, typical (function_tt) | 15.81 dBm | at least 12 | tt | schematic | function bench |
| Pout from +3 dBm available (function) | 13.55 dBm | at least 12 | ss_hot | schematic | function bench |
| Rise of the CS gate's mean, RF off to +3 dBm (adaptive) | 64.4 mV (108.9 at tt) | at least 50 | ff_cold | schematic | function bench |
| Small-signal gain, networks in place | 11.72 dB | at least 10 | ss_hot | schematic | sp bench |
| Compression at 12 dBm out (negative: expansion) | -0.37 dB | at most 1 | ff_cold | schematic | large bench |
| PAE at 12 dBm out, all supplies | 26.99 % | at least 20 | ff_hot | schematic | large bench |
| Peak CS drain voltage, drive to +10 dBm | 1.662 V | at most 1.8 | ff_hot | schematic | large bench |
| Idle drain current after trim, 9 supply and temperature points | 3.909 mA | 3.6 to 4.4 | tt, -40 C, 3.0 V | schematic | idle bench |
| Idle drain current after trim, 20 mismatch samples | 3.887 mA | 3.6 to 4.4 | tt, -40 C, 3.6 V, sample 12 | schematic | idle bench |
| Untrimmed idle current, code 1000 (reported) | 3.866 to 3.932 mA | none | five corners | schematic | idle bench |
| Untrimmed spread from mismatch, sigma/mean (reported) | 2.9 % | none | tt, -40 C, 3.0 V | schematic | idle bench |
| Rollett K, 0.5 to 10 GHz | 1.505 | above 1 | ff_cold | schematic | sp bench |
| abs(delta), 0.5 to 10 GHz | 0.9985 | below 1 | ff_hot | schematic | sp bench |
| Replica follower loop phase margin | 72.5 deg | at least 45 | ff_cold | schematic | loop bench |
| Start-up settling from a 1 us supply ramp | 1.38 us | at most 20 | ss_cold | schematic | startup bench |
| Quiescent power, typical | 14.78 mW | at most 28 | tt | schematic | idle bench |
| Model agreement at the 12 dBm point | not built | at most 0.5 dB | | model | pending |
| PAE at 6 dBm out (stretch) | not built | at least 10 % | tt | model | pending |
| OP1dB (stretch) | not built | at least 15 dBm | tt | model | pending |

The project's own rows, from the design review (doc/design_review.rst):

| figure | worst | limit | corner | source | run |
|---|---|---|---|---|---|
| R2: replica-to-gain CS Vds gap | 11.0 mV | at most 20 | ff_cold, 85 C, 3.6 V | schematic | idle bench |
| R3: peak abs(Vgs) of the CS device, drive to +10 dBm | 2.95 V, **missed** | at most 1.8 | ss_cold | schematic | large bench |
| R3: peak abs(Vgd) of the CS device | 2.79 V, **missed** | at most 1.8 | ss_cold | schematic | large bench |
| R3: peak abs(Vgs) of M1 | 2.34 V, **missed** | at most 1.8 | ss_cold | schematic | large bench |
| R3: peak abs(Vgd) of M1 | 2.49 V, **missed** | at most 1.8 | ss_cold | schematic | large bench |
| R12: Rollett K at code 1111 | 1.450 | above 1 | ff_cold | schematic | sp bench |
| K at the bias that drive raises | 1.428 | above 1 | ff_cold | schematic | sp bench |
| abs(delta) at the bias that drive raises | 0.9985 | below 1 | ff_hot | schematic | sp bench |

Other figures of the same run, for the datasheet (schematic, large bench unless said): output at
the 12 dBm point needs -3.05 (ff_cold) to -0.45 dBm (ss_hot) available; saturated output at
+10 dBm 14.9 (ss_hot) to 18.3 dBm (ff_cold); expansion up to 1.33 dB (ss_hot); output network
efficiency 88.5 to 90.7 %; small-signal gain 11.7 to 14.7 dB.

![Pout, PAE and the adaptive bias's rise against drive at the five corners](doc/large_corners.png)

![The trim table a tester reads at 27 C, 3.3 V](doc/trim_table.png)

The plots are drawn by `doc/plots.py` (`make plots`) from that run's records.

### Absolute maximum input

+2 dBm available at 2.45 GHz. Above it the thin-oxide CS device (and the sense device M1) see more
than 1.8 V between gate and source or drain at ss_cold; at +10 dBm up to 2.95 V (large bench, the
highest drive step that keeps every stress within 1.8 V: +2 dBm at ss_cold, +3 at tt and ss_hot,
+4 at ff_hot, +5 at ff_cold). The function row's +3 dBm drive exceeds it at ss_cold. A limiter at
the gate is the open fix (R3 in doc/design_review.rst; signoff/pending).

## Signals

| pin | direction | domain | description |
|---|---|---|---|
| rfin | in | RF | RF input; DC-blocked inside (Cin); match_in from 50 ohm |
| rfout | out | RF | cascode drain; fed from the drain-feed supply through match_out's choke, to 50 ohm through its series capacitor |
| vdd | supply | 3.0 to 3.6 V | bias blocks and cascode divider |
| vss | ground | | the one ground; taps the substrate |
| iref | in | 10 uA | reference current into an nMOS diode |
| t0 t1 t2 t3 | in | static, 0 or vdd | trim code, t0 least significant; code 0000 least idle current |

## Where things live

| view | where |
|---|---|
| leaf schematics (xschem) and symbols | `cells/*.sch`, `cells/*.sym`, generated from the device tables in `cells/gen/*.py` (`make schematics`) |
| SPICE levels | `netlists/aucab_core.spice` (drawn core), `netlists/aucab.spice` (the macro) |
| networks (modelled) | `netlists/match_in.spice`, `netlists/match_out.spice` |
| benches | `benches/*.sp` (plain decks), `benches/trimmed.py` (trim, then a deck), `benches/idle.py`, `benches/tester.py` (the simulated tester) |
| block benches | `benches/blocks/*.sp` |
| product Python | `aucab/trim.py` (the tester's procedure), `aucab/rf.py` and `aucab/bias.py` (figure extractors) |
| sign-off | `signoff/aucab.toml`, `signoff/aucab.limits.toml` (copy of the lock), `signoff/pending` |
| docs | `doc/design_review.rst` (review table), `doc/failures.md`, `doc/sweeps.md`, `doc/design.md` |

## Set up and test

Sign-off uses `signoff`, a command that this project needs and does not ship: it must be on the
machine, with ngspice (and libngspice), xschem and the SKY130 kit under `PDK_ROOT`. Only a run
whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, and SIGNOFF FAIL that something else failed.

On a fresh machine of that kind, one command does the set-up and passes the tests (it is what CI
runs; 149 s in the last run on this machine's 8 cores, most of it the signoff run):

    bash .ci/run

and one runs the main job, the whole amplifier at typical (function and large benches, trimmed;
prints Pout, PAE and compression):

    make setup sim

`make check` is the test command itself: netlists from the schematics, `pytest`, then
`signoff run signoff/aucab.toml`, whole. `make loadline` and `make vcas` run the sweeps recorded in
doc/sweeps.md.
