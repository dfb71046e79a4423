# R25, attempt 1: more resistance in Cvb's return

Row stability_k_package (least Rollett K from 0.5 to 20 GHz with the macro's vss on 0.2 nH and
0.05 ohm and vdd on 1 nH and 0.1 ohm, above 1). doc/failures.md, entry 66.

- Circuit: pa_stage as drawn, with Rd (Cvb's return to vss, 10 ohm of res_high_po) replaced by an
  ideal 20, 30 or 40 ohm. At 40 ohm the cg bus's extracted 89 fF to vss was also moved onto Cvb's
  damped plate, the most that a layout could do.
- Run: `make ground` (benches/sweeps/ground.py, variants rd20, rd30 and rd40_bus) on the extracted
  core of this release, trimmed, ff_cold and ss_hot, and the function deck at ss_hot on the same
  copies. These runs came before the divider's Cb and Rb (doc/failures.md, entry 67); with them the
  part as drawn gives the same figures within 0.01 (K -0.10 and 0.57 at 0.2 nH, 12.39 dBm).

| Rd | K at 0.2 nH, ff_cold | K at 0.2 nH, ss_hot | largest stable L, ff_cold | gain at ss_hot, no package | Pout from +3 dBm, ss_hot |
|---|---|---|---|---|---|
| 10 ohm (as drawn) | -0.10 | 0.58 | 0.075 nH | 11.40 dB | 12.38 dBm |
| 20 ohm | 0.43 | 1.32 | 0.125 nH | 10.98 dB | 11.49 dBm |
| 30 ohm | 0.71 | 1.34 | 0.150 nH | 10.50 dB | 10.56 dBm |
| 40 ohm, bus on the plate | 0.94 | 1.38 | 0.175 nH | 10.08 dB | 9.77 dBm |

- Why it failed: K at ff_cold needs more than 40 ohm, while the locked row function (12 dBm from
  +3 dBm available) is lost at ss_hot above about 13 ohm. Under drive the cascode gate carries 30 to
  40 mA peak of displacement current through its gate-to-drain capacitance, and in a damped return
  that current moves the gate with the drain, so the output falls twice as fast as the small-signal
  gain.
