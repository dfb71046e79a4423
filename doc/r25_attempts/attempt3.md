# R25, attempt 3: the cascode's body off the bouncing ground

Row stability_k_package, as in attempt 1. doc/failures.md, entry 66.

- Circuit: with vss on a bond, the cascode's drain and source junctions also return to the
  bouncing ground through its body. A copy of the extraction moved the cascode's body onto Cvb's
  damped plate (body_vb) or onto its own source x (body_x), as a p-well isolated in deep n-well
  would allow, with Rd at 20 ohm and the cg bus's capacitance on the plate.
- Run: `make ground` (variants body_vb_rd20 and body_x_rd20), extracted core, trimmed, ff_cold and
  ss_hot, and the function deck at ss_hot. These runs came before the divider's Cb and Rb (doc/failures.md, entry 67); with them the
  part as drawn gives the same figures within 0.01 (K -0.10 and 0.57 at 0.2 nH, 12.39 dBm).

| change | K at 0.2 nH, ff_cold | K at 0.2 nH, ss_hot | gain at ss_hot, no package | Pout from +3 dBm, ss_hot |
|---|---|---|---|---|
| body on the damped plate | 1.25 | 1.52 | 10.10 dB | 9.92 dBm |
| body on the source | 1.08 | 1.50 | 10.69 dB | 11.30 dBm |

- Both meet the K row, and neither keeps the function row at ss_hot. The deep n-well would also need
  a bias and a layout that pa_stage does not have, so it was not drawn.
- Why the row is out of reach with this stage: between the cascode gate and vss the kit's drawable
  parts are resistors and capacitors, and the real part of an RC one-port's impedance never rises
  with frequency. Any resistance that the cascode sees at 5 to 6 GHz, where the mode lies, it also
  sees at 2.45 GHz, where its gate current costs output. A damper that acts only above the band
  needs an inductor; the kit's spiral inductors exist here as SPICE models
  (sky130_fd_pr__ind_03_90 and others) with no layout or generator, so none can be drawn. The
  differential version (build order, step 7) takes the RF current out of the ground bond instead.
