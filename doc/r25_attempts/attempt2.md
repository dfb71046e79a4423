# R25, attempt 2: loss elsewhere in the stage, beside the drawn damping

Row stability_k_package, as in attempt 1. doc/failures.md, entry 66.

- Circuit: pa_stage as drawn (Rd 10 ohm), with one more lossy element each time: the feedback Rf
  halved (a second Rf in parallel, 1.5 kohm), an RC snubber from the drain to vss (100 ohm and
  0.3 pF), or 50 ohm in series with the CS device's gate (behind Rgs).
- Run: `make ground` (variants feedback_half, drain_rc, gate_series50), extracted core, trimmed,
  ff_cold and ss_hot, and the function deck at ss_hot. These runs came before the divider's Cb and Rb (doc/failures.md, entry 67); with them the
  part as drawn gives the same figures within 0.01 (K -0.10 and 0.57 at 0.2 nH, 12.39 dBm).

| change | K at 0.2 nH, ff_cold | K at 0.2 nH, ss_hot | gain at ss_hot, no package | Pout from +3 dBm, ss_hot |
|---|---|---|---|---|
| none (as drawn) | -0.10 | 0.58 | 11.40 dB | 12.38 dBm |
| Rf halved | -0.02 | 0.74 | 10.74 dB | 12.09 dBm |
| drain snubber | 0.46 | 1.31 | 9.91 dB | 11.07 dBm |
| CS gate series 50 ohm | 0.11 | 1.13 | 10.27 dB | 12.09 dBm |

- Earlier development runs on copies of the released extraction (a scratch script, not kept) gave
  the same picture for an RC from g to vss (20 ohm and 1 pF: gain at ff_cold 8 dB, K still -0.16),
  10 ohm in series with the input, and part of Cvb left straight on vss (any undamped capacitance
  from cg to vss brought K back below zero).
- Why it failed: every element that damps the 5 to 6 GHz mode at ff_cold also loads the stage at
  2.45 GHz, where the part has no gain to spare at ss_hot.
