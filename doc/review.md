# Aucab review table

One line per finding of the plan's design review (R1 to R13) and of the second review of the plan
(R14, R15): the test or run that shows its fix, and the result. "signoff run" is the run of
`signoff run signoff/aucab.toml` in `.ci/run` on 2026-12-23; every figure from it is on the
**schematic** (no layout exists yet). pytest is `make test`.

| id | finding, in short | test or run | result |
|---|---|---|---|
| R1 | The input L-match can't block DC; the gate would lose its bias | pa_stage's Cin (3.6 pF MIM) between the pin and the gate; idle bench at tt, ss_cold, ff_cold (9 supply and temperature points each, rfin at 0 V DC through match_in's shunt inductor) and the function bench at all five corners; the whole macro with rfin held at 0 V and at 1 V DC through 50 ohm in place of match_in (`python3 benches/blocks/r1_pin_dc.py tt` and `ss_cold`, code 1000) | met: idle 3.909 to 4.052 mA after trim at every point; the gate's mean present and rising at every corner (function); with the pin at 0 V, at 1 V and through match_in the drain current is the same to 0.1 uA (3.9306 mA at tt, 3.9183 mA at ss_cold) |
| R2 | The replica's CS Vds is not the gain device's, so the trimmed idle drifts with supply | replica CG's drain held near vdd by a folded cascode, and a CG of 25 fingers (docs/design.md); project row vds_gap (idle bench, tt, ss_cold, ff_cold x -40/27/85 C x 3.0/3.3/3.6 V); idle_trimmed at 3.0 and 3.6 V; loop and startup benches | met: gap 6.1 to 11.0 mV (at most 20); idle_trimmed met at both supplies; phase margin 72.5 to 73.5 deg; start-up 1.09 to 1.38 us |
| R3 | The thin-oxide CS device and M1 are overstressed gate to drain at high drive | project rows cs_vgs_peak, cs_vgd_peak, m1_vgs_peak, m1_vgd_peak (large bench, five corners, drive to +10 dBm); the highest safe drive per corner (stress_safe_dbm) | **missed**, listed in signoff/pending: 2.71 to 2.95 V (CS Vgs), 2.58 to 2.79 V (CS Vgd), 2.21 to 2.34 V (M1 Vgs), 2.34 to 2.49 V (M1 Vgd). Every stress holds 1.8 V up to +2 dBm (ss_cold) to +5 dBm (ff_cold): the datasheet states +2 dBm as the absolute-maximum input. A limiter at the gate is the open fix |
| R4 | Peak drain current is 50 mA, and the cascode lacks headroom at ss_cold | CG of 1200 um; vcas sweep (`make vcas`, docs/sweeps.md) chose vcas = 8/13 VDD; compression at ss_cold and cs_drain at ff_hot (large bench) | met: 0.328 V on the CS drain at the 50 mA peak at ss_cold (vcas sweep, ideal vcas); compression at ss_cold -1.14 dB (expansion); CS drain peak 1.662 V at ff_hot (limit 1.8) |
| R5 | No load line meets PAE at 3.6 V and compression at 3.0 V unless chosen jointly | swept-load run (`make loadline`, docs/sweeps.md: compression at ss_cold, PAE at ff_cold and ff_hot, gain at ss_hot) chose 90 ohm; pae row at ff_cold and ff_hot | met: PAE at 12 dBm 28.38 % (ff_cold), 26.99 % (ff_hot); compression at ss_cold -1.14 dB |
| R6 | The output network's 85 % efficiency needs the drain capacitance near 1 pF | large bench prints the output network's efficiency at the 12 dBm point; drain capacitance from the block sp run | met: 88.5 to 90.7 % at the five corners; drain capacitance 0.56 pF with the wire load (a development run of the pa_stage designer at tt, not kept) |
| R7 | A one-finger replica's mismatch takes the whole drift budget | replica of 8 CS unit fingers; untrimmed_mismatch (sigma/mean) and idle_mismatch over 20 fixed seeds at tt, at -40 and 85 C, 3.0 and 3.6 V (idle bench) | met: untrimmed sigma/mean 2.3 to 2.9 %; trimmed idle 3.887 to 4.072 mA over the 80 sample points |
| R8 | Trim and measurement in separate ngspice runs can disagree silently | idle bench: one libngspice session a point (trim at 27 C, 3.3 V, then the point), both phases' temperature and supply read back from the simulator and checked; pytest `tests/test_tester.py`: a temperature set before `reset` and a supply changed without `reset` are caught | met: every idle run read back what it asked (a difference stops the run); the two lost overrides are caught in pytest |
| R9 | A failed measure hands the trim a stale reading | sentinel written into each reading, the code echoed from the part's pins, an exact repeat rejected; pytest cases in `tests/cases/trim/`: stale_repeat, wrong_echo, garbled_echo, missing_reading, garbled_text, garbled_nan, sentinel | met: all seven cases stop the trim with no code recorded |
| R10 | A plain binary search leaves a whole LSB, and silently returns 0000 or 1111 out of range | search, then the nearer of the code and its lower neighbour; out-of-range parts rejected; pytest cases carry_low, carry_high, end_low, end_high, known_answer, out_of_range_high, out_of_range_low | met: all seven give the known answer; both out-of-range tables are rejected |
| R11 | The compression figure can be negative under the adaptive bias's expansion | negative compression means expansion (aucab/rf.py); pytest `test_compression_and_its_sign`; large bench prints expansion_db | met: the extractor gives -0.3 dB for the expanding case; the large bench's compression is -1.25 to -0.37 dB, expansion 0.45 to 1.33 dB |
| R12 | K is shown only at the idle bias, while drive raises the bias | sp bench at code 1111 (project row stability_k_1111) at the five corners; see also R15 | met: K 1.450 (ff_cold) to 1.895 |
| R13 | CI time closes only on paper | `.ci/run` prints its own time; the whole signoff run on 8 cores | met on this machine: `.ci/run` on a fresh clone with an empty HOME printed 171 s and, in the last run, 149 s in all on 8 cores (the signoff run 145 s of it), against the 30 minute aim (not run on 2 cores) |
| R14 | The trim reads about five codes, so it accepts tables and parts that it must reject (second review, case 1) | aucab/trim.py reads all sixteen codes, rejects any step that fails to rise and any part whose nearest reading is more than 5 % from 4 mA; pytest cases non_monotonic_off_path (codes 0011 and 0100 swapped, off the search path) and bad_carry_step (0111 at 3.5 mA, 1000 at 4.5 mA) | met: both are rejected |
| R15 | Code 1111 does not reach the bias that drive raises, so the driven stability check proves little (second review, case 2) | sp bench: K and abs(delta) at the bias where the CS gate's DC, RF off, equals its mean at the 12 dBm point (project rows stability_k_driven and stability_delta_driven, five corners); method in docs/design.md | met: K 1.428 (ff_cold) to 1.675, abs(delta) at most 0.9985; the drive current forced into vg1 is 12 to 41 uA |
