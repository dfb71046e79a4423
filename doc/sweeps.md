# Sweeps: load line (R5), cascode gate voltage (R4) and power-up

The two sweeps that set match_out's load line and cascode_divider's ratio, with the first-cut
figures of the RF core at the five corners that followed from them. Every figure on this page is
from the **schematic**: the xschem netlist of `cells/pa_stage.sch` (estimated wire loads
Cw_g 30 fF, Cw_x 50 fF, Cw_d 100 fF included), the kit's models for the corner through
`benches/header.py`, ngspice-45 on one thread. None is from the model or an extracted layout,
except the power-up check at the end, which runs on the extracted core. Runs of 2026-12-23 on the
development machine.

## The bench of both sweeps

`benches/sweeps/loadline.py` and `benches/sweeps/vcas.py` (one command each from the repository
root, table on stdout, run folder `build/sweeps/`):

- Source: 50 ohm, CW at 2.45 GHz, EMF amplitude sqrt(8 x 50 x P) for available power P; drive
  -20 dBm (small signal) and -8 to +3 dBm in 1 dB steps (vcas.py adds +6, +8, +10 dBm at ff_hot).
- Load: 50 ohm. Inductors ideal L with the series R for Q = 15 at every frequency (2.45 GHz in
  transient); capacitors the kit's cap_mim_m3_1 at the corner's cap model.
- vcas from an ideal source at k x VDD (the sweep variable of R4); the real divider is checked
  separately below.
- Gate: an ideal source through 4 kohm (the adaptive bias's Rg, so g sees the macro's load) at
  the voltage that gives 4 mA idle drain current at that corner and vcas, found by a 3 us ramp
  transient and checked by a flat 400 ns transient (4.000 to 4.001 mA). A rise stands in for the
  adaptive bias: +0 mV up to -10 dBm, +50 mV from -8 to +2 dBm, +80 mV from +3 dBm. Columns marked
  "no rise" hold the idle gate voltage at every drive.
- Figures over the last 10 whole periods of a 100 ns run: Pout is the 2.45 GHz fundamental in the
  load (DFT); PAE = (Pout - Pin) / (drain feed's DC power); the 12 dBm point is interpolated between
  drive steps 1 dB apart; compression = gain at -20 dBm less gain at the 12 dBm point (negative is
  expansion). The CS drain voltage "at Id peak" is v(CS drain) at the instant of the CG's largest
  channel current.
- Gain at ss_hot and K are from `.sp` (0.5 to 10 GHz, 96 points, networks in place).

## R5: swept load line

For each R_L the networks are designed at tt from the bare stage's two-port: the choke Lch
resonates the drain susceptance and, with the series MIM Cout to 50 ohm, presents 1/R_L at the
drain; the input L-match (series MIM Cs_in from the source, shunt Lin at rfin, pa_stage's Cin
folded in) is the conjugate of the stage input with that load. "net eff" is the output network's
efficiency at 2.45 GHz (choke loss), computed from the same design.

Run 1, `python3 benches/sweeps/loadline.py --kvcas 0.60` (the first vcas):

| R_L ohm | Lch nH | Cout pF | Cs_in pF | Lin nH | net eff % | gain ss_hot dB | K min (corner) | comp ss_cold dB | comp ss_cold, no rise dB | OP1dB ss_cold, no rise dBm | CS drain at Id peak ss_cold V | Id peak ss_cold mA | PAE ff_cold % | PAE ff_hot % | PAE tt % | Pout +3 dBm ss_cold dBm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 60 | 4.21 | 2.46 | 0.44 | 6.64 | 93.9 | 11.11 | 1.35 (ff_cold) | -0.67 | 0.15 | 13.97 | 0.330 | 48.3 | 24.8 | 24.1 | 26.0 | 14.81 |
| 75 | 3.84 | 1.63 | 0.45 | 6.65 | 91.6 | 11.75 | 1.39 (ff_cold) | -0.73 | 0.16 | 14.17 | 0.342 | 45.0 | 27.3 | 26.6 | 28.3 | 15.17 |
| 85 | 3.78 | 1.38 | 0.46 | 6.65 | 90.3 | 12.11 | 1.39 (ff_cold) | -0.73 | 0.19 | 14.18 | 0.348 | 43.2 | 28.6 | 27.9 | 29.6 | 15.28 |
| 90 | 3.78 | 1.30 | 0.46 | 6.66 | 89.7 | 12.27 | 1.39 (ff_cold) | -0.73 | 0.20 | 14.17 | 0.350 | 42.4 | 29.2 | 28.5 | 30.2 | 15.30 |
| 100 | 3.79 | 1.16 | 0.47 | 6.67 | 88.6 | 12.57 | 1.39 (ff_cold) | -0.74 | 0.22 | 14.08 | 0.356 | 41.0 | 30.3 | 29.5 | 31.3 | 15.29 |
| 110 | 3.83 | 1.06 | 0.47 | 6.69 | 87.6 | 12.83 | 1.39 (ff_cold) | -0.73 | 0.27 | 13.92 | 0.358 | 39.8 | 31.2 | 30.4 | 32.2 | 15.23 |
| 120 | 3.87 | 0.98 | 0.48 | 6.70 | 86.6 | 13.06 | 1.38 (ff_cold) | -0.70 | 0.32 | 13.77 | 0.363 | 38.7 | 32.0 | 31.1 | 32.9 | 15.13 |

Run 3, `python3 benches/sweeps/loadline.py` (defaults: the chosen vcas, 8/13 = 0.6154 VDD):

| R_L ohm | Lch nH | Cout pF | Cs_in pF | Lin nH | net eff % | gain ss_hot dB | K min (corner) | comp ss_cold dB | comp ss_cold, no rise dB | OP1dB ss_cold, no rise dBm | CS drain at Id peak ss_cold V | Id peak ss_cold mA | PAE ff_cold % | PAE ff_hot % | PAE tt % | Pout +3 dBm ss_cold dBm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 60 | 4.21 | 2.46 | 0.44 | 6.64 | 93.9 | 11.13 | 1.35 (ff_cold) | -0.83 | -0.01 | 14.55 | 0.364 | 48.8 | 24.8 | 24.1 | 26.1 | 15.14 |
| 75 | 3.83 | 1.63 | 0.45 | 6.65 | 91.6 | 11.77 | 1.38 (ff_cold) | -0.85 | 0.04 | 14.67 | 0.376 | 45.4 | 27.3 | 26.5 | 28.3 | 15.44 |
| 85 | 3.78 | 1.38 | 0.46 | 6.65 | 90.3 | 12.13 | 1.39 (ff_cold) | -0.84 | 0.08 | 14.61 | 0.382 | 43.5 | 28.6 | 27.9 | 29.6 | 15.51 |
| 90 | 3.78 | 1.30 | 0.46 | 6.66 | 89.7 | 12.29 | 1.39 (ff_cold) | -0.84 | 0.10 | 14.54 | 0.386 | 42.7 | 29.2 | 28.5 | 30.2 | 15.51 |
| 100 | 3.79 | 1.16 | 0.47 | 6.67 | 88.6 | 12.59 | 1.39 (ff_cold) | -0.83 | 0.14 | 14.40 | 0.390 | 41.2 | 30.3 | 29.5 | 31.3 | 15.46 |
| 110 | 3.83 | 1.06 | 0.47 | 6.69 | 87.6 | 12.85 | 1.38 (ff_cold) | -0.81 | 0.19 | 14.19 | 0.393 | 39.9 | 31.2 | 30.4 | 32.1 | 15.37 |
| 120 | 3.87 | 0.98 | 0.48 | 6.71 | 86.6 | 13.08 | 1.38 (ff_cold) | -0.78 | 0.25 | 13.98 | 0.398 | 38.8 | 31.9 | 31.0 | 32.9 | 15.25 |

**Chosen: R_L = 90 ohm** (benches/match_out.spice: Lch 3.78 nH, Cout 1.295 pF; match_in.spice:
Cs 0.461 pF, Lin 6.66 nH). Every load line from 60 to 120 ohm keeps compression at ss_cold far
inside 1 dB (0.25 dB at most with no rise), so that criterion does not bind; PAE at ff_cold and
ff_hot and gain at ss_hot rise with R_L all the way. What falls is the ss_cold headroom: OP1dB
with no rise is flat from 75 to 90 ohm at vcas 0.60 (14.17 to 14.18 dBm) and drops beyond it
(13.77 dBm at 120), and at the chosen vcas it loses 0.13 dB from 75 to 90 ohm and a further
0.56 dB to 120. R_L = 90 ohm is the highest load line before that drop, the top of the
architecture's 75 to 90 ohm band, and R6's ceiling for the choke's loss (network efficiency
89.7 %). Going to 110 ohm would add 2 points of PAE at the fast corners, which already clear the
20 % limit and the 25 % aim (28.5 % at ff_hot), at the cost of 0.35 dB of ss_cold headroom.

## R4: vcas sweep

Run 2, `python3 benches/sweeps/vcas.py` with the R_L = 90 ohm networks (the product netlists);
run again with the defaults after the choice (this table):

| vcas/VDD | vcas ss_cold V | vcas ff_hot V | comp ss_cold dB | PAE ss_cold % | CS drain at 50 mA peak, ss_cold V | CS drain min at 12 dBm, ss_cold V | Pout +3 dBm ss_cold dBm | CS drain peak to +10 dBm, ff_hot V | CS drain peak at 12 dBm, ff_hot V | d max ff_hot V |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.5500 | 1.650 | 1.980 | 0.17 | 31.6 | n/a | 0.243 | 14.18 | 1.290 | 1.186 | 6.84 |
| 0.5700 | 1.710 | 2.052 | -0.36 | 32.0 | 0.226 | 0.284 | 14.73 | 1.353 | 1.248 | 6.90 |
| 0.5900 | 1.770 | 2.124 | -0.64 | 32.3 | 0.270 | 0.327 | 15.14 | 1.415 | 1.309 | 6.95 |
| 0.6000 | 1.800 | 2.160 | -0.73 | 32.4 | 0.292 | 0.349 | 15.30 | 1.446 | 1.340 | 6.98 |
| 0.6100 | 1.830 | 2.196 | -0.81 | 32.4 | 0.314 | 0.371 | 15.44 | 1.477 | 1.371 | 7.00 |
| 0.6154 | 1.846 | 2.215 | -0.84 | 32.4 | 0.328 | 0.384 | 15.51 | 1.494 | 1.387 | 7.01 |
| 0.6200 | 1.860 | 2.232 | -0.86 | 32.4 | 0.338 | 0.394 | 15.56 | 1.508 | 1.402 | 7.02 |

"CS drain at 50 mA peak" is interpolated between drive steps on the drain-current peak; at 0.55 the
CG (W 1200 um) never lets the peak reach 50 mA by +3 dBm, which is itself the headroom failure.

**Chosen: vcas = 8/13 = 0.6154 VDD** (cascode_divider: 13 equal res_high_po units, 5 above and 8
below vcas). R4 asks for 0.3 V on the CS drain at the 50 mA peak at ss_cold: 0.60 gives 0.292 V,
0.6154 gives 0.328 V. The ff_hot side has room: the CS drain peaks at 1.49 V to +10 dBm with an
ideal vcas. The top of the allowed range (0.62) gains 10 mV more and leaves no margin for the
divider's ratio; 8/13 is the nearest ratio of few equal units below it.

### The real divider against the ideal vcas

With cascode_divider in place of the ideal source (177 kohm, 10.9 pF bypass), vcas carries a
2.45 GHz ripple from the CG gates' displacement current (0.06 to 0.1 V amplitude at the 12 dBm
point, 0.1 to 0.22 V at +10 dBm) and its mean is pumped up by the CG's nonlinear gate capacitance
against the divider's 42 kohm source resistance (+13 mV at tt, +3 dBm; +17 to +67 mV at +10 dBm,
the most at the fast corners), with a time constant of about 0.46 us (42 kohm x 10.9 pF). Both raise the CS drain's peak at ff_hot, +10 dBm (`benches/blocks/pa_cw.sp`):

| vcas | run | CS drain peak ff_hot, +10 dBm |
|---|---|---|
| ideal, 0.6154 VDD | 100 ns (vcas.py) | 1.494 V |
| divider, bypass 10.9 pF (MF 6) | 100 ns | 1.607 V |
| divider, bypass 10.9 pF (MF 6) | 1.5 us | 1.682 V |
| divider, bypass 10.9 pF (MF 6) | 3 us | 1.688 V |
| divider, bypass 21.8 pF (MF 12), not adopted | 3 us | 1.644 V |

All stay under the 1.8 V limit; the 1.65 V target of the architecture is missed by 38 mV with the
divider as drawn. A larger bypass cuts the ripple, not the pump.

### What moved vcas, and the stiff divider (R22)

The drift of vcas's mean under drive turned out to be mostly the simulator's. In periodic steady
state no capacitor carries a mean current, so a lasting shift needs a DC current into the node.
The CG gate bus carries 30 to 40 mA peak of displacement current at +10 dBm, and at ngspice's
default reltol the integration leaves about 2 uA of false DC in it, which the first cut's 42 kohm
source turned into tens of millivolts. At reltol 1e-4 the residue is under 0.2 uA, for about 2 %
more run time, so the large deck now sets that (development runs on copies of the large deck,
ff_hot and ff_cold, +10 dBm held for microseconds; the mean currents in the divider's two legs and
the shift against the source resistance were measured there).

The divider is now ten times stiffer, 18.4 kohm in all (4.3 kohm seen from vcas, 180 uA at tt),
with no MIM of its own at the time: the cascode's bypass is pa_stage's Cvb behind Rv (R20). vcas
settles with a time constant of about 47 ns (4.3 kohm x 10.9 pF; 46 to 77 ns under drive in the same
development runs). The large bench holds +3 dBm for 240 ns more than a step and +10 dBm for 400 ns
more, so the +10 dBm window closes 480 ns after its edge, about six time constants at the slowest
corner, and it stops with an error if vcas's mean still moves 0.2 mV over the last 80 ns of either
hold. Every stress is read in a step's window, after the step has settled. In the release run of
`signoff/aucab.toml` (extracted core; that run held +3 dBm for 200 ns), vcas's mean at +10 dBm was
within 0.3 mV of its value at +3 dBm at every corner (2.2161 against 2.2158 V at ff_hot), the last
80 ns of each hold moved it by 0.15 mV at most, and the CS drain's peak to +10 dBm was 1.580 V at
ff_hot (1.454 V at ff_cold). The hold and the tighter reltol made the large run about 2.6 times
as long (293 s against 113 s at tt, both runs sharing the cores with other runs).

## First-cut figures at the five corners

Decks `benches/blocks/pa_idle.sp` (idle gate voltage, gate impedance), `pa_sp.sp` (S-parameters,
K, |delta|) and `pa_cw.sp` (one CW drive), with cascode_divider and the product networks; PAE here
counts the drain feed and the divider (the other bias blocks, about 0.6 mA from vdd, are not in
these decks). The 12 dBm point uses the rise schedule above; "no rise" holds the idle gate voltage.
CS drain peak to +10 dBm from a 1.5 us run.

| corner | gate V (4 mA) | vcas V | divider uA | S21 dB | K min | delta max | Pin at 12 dBm | PAE % | comp dB | comp no rise dB | Pout at +3 dBm | CS drain peak V | CS peak Vgs at +3 dBm V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.7975 | 2.031 | 18.6 | 13.35 | 1.74 | 0.9981 | -2.22 | 29.9 | -0.88 | -0.01 | 15.67 | 1.325 | 1.69 |
| ss_cold | 0.8720 | 1.846 | 15.4 | 13.77 | 1.77 | 0.9976 | -2.37 | 32.0 | -0.64 | 0.29 | 15.04 | 0.993 | 1.78 |
| ss_hot | 0.8151 | 1.846 | 14.5 | 11.88 | 2.04 | 0.9976 | 0.56 | 29.8 | 0.41 | 1.16 | 13.30 | 1.111 | 1.74 |
| ff_cold | 0.7840 | 2.215 | 24.3 | 14.72 | 1.49 | 0.9985 | -3.56 | 29.0 | -0.86 | 0.13 | 16.97 | 1.550 | 1.58 |
| ff_hot | 0.7349 | 2.215 | 22.9 | 12.78 | 1.70 | 0.9985 | -2.02 | 28.2 | -1.22 | -0.36 | 15.97 | 1.682 | 1.58 |

At ss_hot the compression row rests on the adaptive bias: with a constant rise above -10 dBm of
0, 25, 50 and 80 mV it is 1.16, 0.78, 0.41 and -0.09 dB. The CS device's peak |Vgs| passes 1.8 V
above about +3 dBm available at every corner (2.7 to 2.9 V at +10 dBm) and its |Vgd| between +3 and
+6 dBm: the first cut holds the project's R3 rows to +3 dBm only.

## Power-up and power-down (make powerup)

`benches/powerup.sp` ramps vdd and the drain feed from 0 to the corner's supply in 1 us, holds them
for 19 us and ramps them back to 0 in 1 us, RF off, on the trimmed part. `make powerup` runs it at
the five corners from the start-up folders of the last `signoff run signoff/aucab.toml` (extracted
core, that run's trimmed codes) and prints the peaks over the whole record. It watches the CS
device, the sense device M1 and the cascode only, the devices that the large bench watches under
drive. Run on 2026-12-24 after the package-ground release run (Rd in pa_stage, Cb and Rb in the
divider), the cascode's Vgd read on its gate bus cg and the CS device's Vgs against the vss pin:

| corner | code | CS abs(Vgs) | CS abs(Vgd) | CS abs(Vds) | M1 abs(Vgs) | M1 abs(Vgd) | cascode abs(Vgd) | cascode abs(Vds) |
|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 0.843 | 0.526 | 0.960 | 0.556 | 0.556 | 1.415 | 2.472 |
| ss_cold | 1000 | 0.906 | 0.615 | 0.700 | 0.600 | 0.598 | 1.320 | 2.446 |
| ss_hot | 1000 | 0.850 | 0.514 | 0.791 | 0.560 | 0.560 | 1.332 | 2.368 |
| ff_cold | 1001 | 0.845 | 0.550 | 1.123 | 0.557 | 0.554 | 1.498 | 2.580 |
| ff_hot | 1001 | 0.798 | 0.489 | 1.217 | 0.522 | 0.522 | 1.509 | 2.496 |

Every peak stays within its rating (1.8 V for the thin-oxide devices; 5.5 V gate to drain and
10.5 V drain to source for the cascode). The earlier run (2026-12-23, on the core before the first
release's changes) had the CS gate at up to 1.48 V at ss_cold while the bias settled; on this core
it peaks at 0.91 V, close to its idle. We did not trace which change brought that down (the stiff
divider and the cascode's local bypass came in the same step), and no ramp faster than 1 us was
run. The other devices of the macro were not watched.
