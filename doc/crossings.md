# Crossings

The locked corners pair slow transistors with low supply and high passives, and fast transistors
with high supply and low passives. The specification's ranges also allow the crossings below, and
each bench ran once at each of them, outside CI, on the extracted core (the three drawn leaves,
fingers merged; trim_ladder and cascode_divider as schematics). The run is `make crossings`
(`benches/crossings/crossings.toml`: the whole amplifier's configuration with these six corners,
`signoff sim` of each bench at each corner), 12.5 minutes on 8 cores on 2026-12-23; its outputs are
`build/crossings/BENCH.CORNER.txt`.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | -40 C | high |
| ff_hot_3v0 | ff | 3.0 V | 85 C | low |
| ss_low_passives | ss | 3.0 V | -40 C | low |
| ff_high_passives | ff | 3.6 V | 85 C | high |
| sf | sf | 3.3 V | 27 C | nominal |
| fs | fs | 3.3 V | 27 C | nominal |

Every part was trimmed at 27 C and 3.3 V at its own process and passives, as on the tester. The
idle bench ran its nine supply and temperature points at each crossing.

| figure (limit) | ss_cold_3v6 | ff_hot_3v0 | ss_low_passives | ff_high_passives | sf | fs |
|---|---|---|---|---|---|---|
| Pout from +3 dBm (at least 12 dBm) | 17.09 | 14.39 | 14.82 | 16.30 | 16.03 | 15.28 |
| adaptive rise at +3 dBm (at least 50 mV) | 90.7 | 98.3 | 77.2 | 117.7 | 105.2 | 95.6 |
| small-signal gain (at least 10 dB) | 14.27 | 12.94 | 14.24 | 12.79 | 13.94 | 13.44 |
| compression at 12 dBm out (at most 1 dB) | -1.14 | -1.22 | -0.39 | -2.06 | -1.29 | -1.11 |
| PAE at 12 dBm out (at least 20 %) | 26.32 | 31.46 | 32.87 | 25.06 | 28.82 | 28.15 |
| CS drain peak to +10 dBm (at most 1.8 V) | 1.313 | 1.224 | 0.974 | 1.546 | 1.387 | 1.155 |
| K, 0.5 to 10 GHz (above 1) | 1.847 | 1.869 | 1.683 | 2.090 | 1.813 | 1.919 |
| abs(delta), 0.5 to 10 GHz (below 1) | 0.9978 | 0.9986 | 0.9986 | 0.9978 | 0.9983 | 0.9983 |
| K at the driven bias (above 1) | 1.668 | 1.635 | 1.556 | 1.760 | 1.612 | 1.693 |
| idle after trim, 9 points (3.6 to 4.4 mA) | 3.910 to 3.932 | 4.029 to 4.050 | 3.908 to 3.930 | 4.031 to 4.053 | 4.034 to 4.080 | 3.948 to 3.980 |
| replica Vds gap (at most 20 mV) | 8.8 | 11.1 | 7.4 | 12.8 | 10.3 | 8.5 |
| quiescent power (at most 28 mW at tt) | 16.07 | 13.85 | 13.40 | 16.64 | 15.27 | 14.90 |
| loop phase margin (at least 45 deg) | 72.5 | 71.5 | 71.3 | 72.3 | 71.6 | 72.0 |
| start-up (at most 20 us) | 1.37 | 1.10 | 1.11 | 1.34 | 1.15 | 1.20 |
| highest drive within every rating (at least +3 dBm) | +4 | +6 | +4 | +7 | +6 | +4 |
| CS peak abs(Vgs) to +10 dBm (at most 1.8 V) | **2.126** | **1.992** | **2.162** | **1.965** | **2.001** | **2.133** |
| CS peak abs(Vgd) to +10 dBm (at most 1.8 V) | **1.935** | **1.831** | **2.038** | 1.776 | **1.819** | **1.949** |
| M1 peak abs(Vgs) and abs(Vgd) (at most 1.8 V) | 1.23, 1.52 | 1.09, 1.31 | 1.17, 1.47 | 1.15, 1.36 | 1.20, 1.56 | 1.22, 1.26 |
| cascode peak abs(Vgd), abs(Vds) (5.5 V, 10.5 V) | 4.29, 5.40 | 3.50, 4.33 | 3.63, 4.69 | 4.06, 4.94 | 3.97, 4.84 | 3.71, 4.77 |
| the trim accepts the part | yes | yes | yes | yes | yes | yes |

Every block works at every crossing, and every row of the specification is met there. The misses
in bold are the CS device's gate stress at +10 dBm, which the locked corners miss too (R3,
signoff/pending); the highest safe drive at every crossing is at or above the +3 dBm that the
datasheet states. The first cut's schematic had fallen to 24.97 % PAE at ff_high_passives, two
points under the locked corners' worst; on the extracted core, with the retuned networks, it is
25.06 %, the lowest of the crossings, against 26.99 % at ff_hot. That is the supply and
the high passives together: the same output costs more current at 3.6 V, and the high-corner MIMs
detune both networks. It stays a listed case here, five points over the limit, and is not a row.
