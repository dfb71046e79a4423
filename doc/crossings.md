# Crossings

The locked corners pair slow transistors with low supply and high passives, and fast transistors
with high supply and low passives. The specification's ranges also allow the crossings below, and
each bench ran once at each of them, outside CI, on the extracted core (the three drawn leaves,
fingers merged; trim_ladder and cascode_divider as schematics). The run is `make crossings`
(`benches/crossings/crossings.toml`: the whole amplifier's configuration with these seven corners,
`signoff sim` of each bench at each corner), on 2026-12-23 on the core of the first release
(pa_stage with Cvb and Rv, the stiff divider, the 0.5 nH vcas route), 36 minutes on 8 cores
shared with the release run and CI; its outputs are `build/crossings/BENCH.CORNER.txt`. The large
bench held +3 dBm for 200 ns at ss_cold_3v6 and ff_hot_3v0 and for 240 ns at the others (the
hold changed during the run).

These crossings were not rerun on the core with Rd in pa_stage and Cb and Rb in the divider (the
package-ground release). At the locked corners those parts cost up to 1.0 dB of output from
+3 dBm and 0.5 dB of gain at ss_hot (doc/failures.md, entry 66), so the figures below are the
earlier core's and read high by about that much at the slow crossings.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | -40 C | high |
| ff_hot_3v0 | ff | 3.0 V | 85 C | low |
| ss_low_passives | ss | 3.0 V | -40 C | low |
| ff_high_passives | ff | 3.6 V | 85 C | high |
| sf | sf | 3.3 V | 27 C | nominal |
| fs | fs | 3.3 V | 27 C | nominal |
| ss_hot_3v6 | ss | 3.6 V | 85 C | high |

Every part was trimmed at 27 C and 3.3 V at its own process and passives, as on the tester. The
idle bench ran its nine supply and temperature points at each crossing, so its columns at
ss_cold_3v6 and ss_hot_3v6, which differ only in the supply and temperature of the corner, hold
the same points.

| figure (limit) | ss_cold_3v6 | ff_hot_3v0 | ss_low_passives | ff_high_passives | sf | fs | ss_hot_3v6 |
|---|---|---|---|---|---|---|---|
| Pout from +3 dBm (at least 12 dBm) | 17.06 | 14.39 | 14.82 | 16.27 | 16.00 | 15.29 | 15.35 |
| adaptive rise at +3 dBm (at least 50 mV) | 90.4 | 97.7 | 76.9 | 116.6 | 104.9 | 94.7 | 115.5 |
| small-signal gain (at least 10 dB) | 14.19 | 12.86 | 14.18 | 12.70 | 13.86 | 13.35 | 12.08 |
| compression at 12 dBm out (at most 1 dB) | -1.19 | -1.27 | -0.44 | -2.10 | -1.34 | -1.15 | -1.72 |
| PAE at 12 dBm out (at least 20 %) | 25.90 | 30.86 | 32.24 | 24.69 | 28.33 | 27.65 | 24.29 |
| CS drain peak to +10 dBm (at most 1.8 V) | 1.287 | 1.218 | 0.968 | 1.538 | 1.359 | 1.155 | 1.403 |
| K, 0.5 to 20 GHz, 0.5 nH route (above 1) | 1.855 | 1.877 | 1.686 | 2.102 | 1.822 | 1.927 | 2.167 |
| abs(delta), 0.5 to 20 GHz (below 1) | 0.9978 | 0.9986 | 0.9986 | 0.9978 | 0.9983 | 0.9982 | 0.9978 |
| K at the driven bias (above 1) | 1.672 | 1.638 | 1.558 | 1.766 | 1.616 | 1.697 | 1.810 |
| loop phase margin (at least 45 deg) | 72.4 | 71.5 | 71.2 | 72.3 | 71.5 | 72.0 | 72.2 |
| start-up (at most 20 us) | 1.13 | 1.07 | 1.06 | 1.13 | 1.09 | 1.09 | 1.13 |
| highest drive within every rating (at least +3 dBm) | +4 | +7 | +4 | +7 | +6 | +4 | +5 |
| idle after trim, 9 points (3.6 to 4.4 mA) | 3.908 to 3.929 | 4.027 to 4.048 | 3.907 to 3.929 | 4.028 to 4.047 | 4.032 to 4.078 | 3.946 to 3.978 | 3.908 to 3.929 |
| replica Vds gap (at most 20 mV) | 8.9 | 11.1 | 7.4 | 12.9 | 10.4 | 8.5 | 8.9 |
| quiescent power (at most 28 mW at tt) | 16.64 | 14.34 | 13.93 | 17.16 | 15.80 | 15.43 | 16.66 |
| CS peak abs(Vgs) to +10 dBm (at most 1.8 V) | **2.127** | **1.990** | **2.161** | **1.963** | **2.002** | **2.129** | **2.090** |
| CS peak abs(Vgd) to +10 dBm (at most 1.8 V) | **1.935** | **1.826** | **2.035** | 1.759 | **1.819** | **1.941** | 1.793 |
| M1 peak abs(Vgs) and abs(Vgd) (at most 1.8 V) | 1.22, 1.52 | 1.09, 1.30 | 1.17, 1.47 | 1.15, 1.36 | 1.20, 1.56 | 1.21, 1.26 | 1.17, 1.40 |
| cascode peak abs(Vgd), abs(Vds) (5.5 V, 10.5 V) | 4.29, 5.40 | 3.49, 4.33 | 3.63, 4.68 | 4.05, 4.93 | 3.97, 4.84 | 3.70, 4.76 | 3.80, 4.79 |
| the trim accepts the part | yes | yes | yes | yes | yes | yes | yes |

Every block works at every crossing, and every row of the specification is met there. The misses
in bold are the CS device's gate stress at +10 dBm, which the locked corners miss too (R3, out of
reach, signoff/pending); the highest safe drive at every crossing is at or above the +3 dBm that
the datasheet states. The lowest PAE of every run is at ss_hot_3v6, 24.29 % here and 24.29 % in
the release run's row pae_ss_hot_3v6 (the same point): the 3.6 V supply costs PAE at a fixed
output, and the slow, hot transistors need the most drive. Next comes ff_high_passives, 24.69 %,
where the high-corner MIMs detune both networks. Both are over the 20 % limit, and the first is a
row now (R21).

## The shutdown mode at the crossings

The off bench (the shutdown mode's rows, added after the run above) ran once at each of the seven
crossings, on the same extracted core with the enable devices drawn, on 2026-12-23: `signoff sim
benches/crossings/crossings.toml off --corner CROSSING --samples 0` for each, run folders
`build/crossings/run_off_CROSSING`. `make crossings` now runs it with the other benches.

| figure (limit) | ss_cold_3v6 | ff_hot_3v0 | ss_low_passives | ff_high_passives | sf | fs | ss_hot_3v6 |
|---|---|---|---|---|---|---|---|
| off current, en low (at most 1000 nA) | 0.15 | 6.60 | 0.26 | 4.21 | 1.53 | 0.37 | 1.03 |
| wake from en (at most 5 us) | 0.45 | 0.30 | 0.31 | 0.45 | 0.38 | 0.37 | 0.47 |
| wake with IREF ramping beside en, us | 1.04 | 1.04 | 1.01 | 1.09 | 1.06 | 1.05 | 1.09 |
| CS peak abs(Vgs), abs(Vgd), en low, +3 dBm (at most 1.8 V) | 1.00, 1.00 | 0.90, 0.90 | 1.02, 1.01 | 0.89, 0.88 | 0.92, 0.92 | 0.99, 0.99 | 0.94, 0.93 |
| M1 peak abs(Vgs), abs(Vgd), en low, +3 dBm (at most 1.8 V) | 1.06, 1.17 | 1.08, 0.96 | 1.06, 1.15 | 1.08, 0.98 | 1.12, 1.18 | 0.98, 0.98 | 1.09, 1.13 |
| cascode peak abs(Vgd), abs(Vds), en low, +3 dBm (5.5 V, 10.5 V) | 3.62, 3.72 | 3.04, 3.12 | 3.03, 3.15 | 3.63, 3.72 | 3.33, 3.42 | 3.33, 3.42 | 3.63, 3.72 |
| abs(S21), abs(S22) at 2.45 GHz, en low, dB | -26.4, -2.5 | -23.8, -3.2 | -23.4, -3.3 | -26.8, -2.4 | -24.9, -2.8 | -25.2, -2.8 | -26.8, -2.5 |

Every row of the mode is met at every crossing. The largest off current is not at fast
transistors, 85 C and 3.6 V, which the mode was expected to make worst (4.21 nA with high passives,
5.07 nA with low at the locked ff_hot corner), but at the same transistors and temperature at
3.0 V with low passives: 6.60 nA, still 150 times under the limit. The slowest wake is at slow
transistors, 85 C and 3.6 V, 0.47 us.
