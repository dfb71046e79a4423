# R25 on the drawn macro: the top level's own attempts

Row macro_k (signoff/aucab_macro.toml): least Rollett K from 0.5 to 20 GHz of the macro's own
extraction between its networks, code 1000, vss on 0.2 nH and 0.05 ohm, vdd on 1 nH and 0.1 ohm.
The cause is pa_stage's, as in attempts 1 to 3 of this folder: the loop that the ground bond closes
through the cascode gate and Cvb. The top level can only add to it or take its own share away.

- Run: `signoff sim signoff/aucab_macro.toml macro --corner tt` after each change, extracted macro.

| top level | K at 0.2 nH, tt | gain, tt |
|---|---|---|
| rfin on 4 um of met5 straight over the replica (first drawing) | 0.051 | 12.836 dB |
| the same, with rfin's 21.7 fF to the replica's fg removed from a copy of the extraction | 0.091 | 12.868 dB |
| and rfin's capacitance to vss set back to the leaves' own | 0.116 | 12.877 dB |
| rfin over the gap between the replica and the divider, 4 um | 0.089 | 12.851 dB |
| the same, 2 um (as drawn) | 0.093 | 12.864 dB |

- The leaves' own extractions under the SPICE level give 0.145 to 0.148 at tt on the same package
  (sp bench), so the top level's wiring costs about 0.05 of K, against the 0.9 that the row lacks.
- `make macro-ground` on the drawn macro: K above 1 at every corner up to 0.075 nH (1.084 at
  ff_cold), -0.141 at ff_cold on 0.2 nH. The datasheet states 0.075 nH as the largest ground
  inductance of use, as for the core.
- No oscillation in the large-signal runs on the package, between the bench's 50 ohm source and
  load: `python3 benches/sweeps/spurious.py` reads v(load) of a macro_large run (the macro's own
  extraction, vss on 0.2 nH, 3.6 V) and gives, at each drive step from -20 to +10 dBm, its power
  up to 40 GHz off 2.45 GHz and its harmonics against the whole. On the drawn-macro release's run
  at ss_hot (K 0.441 on this package) it is 77.9 dB or more down at every step (77.9 dB at -6 dBm); on `signoff sim
  signoff/aucab_macro.toml macro_large --corner ff_cold` (K -0.141, the least; PAE 26.8 % there)
  88.7 dB or more down. In both the largest such bin is at 2.30 or 2.60 GHz, the skirt of the
  fundamental. A transient run holds no noise: the envelope's steps excite the modes, and none
  grew within the run. K below 1 still means that some passive source or load other than these
  50 ohm, an antenna's mismatch say, can make the part oscillate, so the row stays open.
- Why the row is out of reach with this stage: attempt 3's analysis. The differential version
  (build order, step 7) takes the RF current out of the ground bond.
