* match_in: Aucab's input L-match, from the 50 ohm source node to the macro pin rfin (modelled, not drawn)
* Retuned to the extracted core with its gate clamp: Cs and Lin for the most |S21| at tt and ss_hot
* (core bench, swept by hand). Inductors are ideal L with the series R for Q = 15 at every frequency.
.subckt match_in src rfin vss
* Cs: 0.53 pF (W = L = 16.0 um; the model adds 0.15 um a side), -j122 ohm, the series arm
XCs rfin src sky130_fd_pr__cap_mim_m3_1 W=16.0 L=16.0 MF=1 m=1
* Lin: 4.75 nH, +j73 ohm, the shunt arm; also holds rfin at 0 V DC, which Cin keeps off the gate (R1)
Lin rfin nlin 4.75n
RLin nlin vss r='2*pi*(hertz>0 ? hertz : 2.45e9)*4.75n/15'
.ends match_in
