* match_out: the drain network of Aucab, from the drain-feed supply and the macro pin rfout to the
* 50 ohm load node. Modelled outside the drawn core. The choke is the shunt arm of the L-match and
* also resonates the drain capacitance (0.60 pF at tt on the extracted core with the input
* terminated, drain bench; the choke was set for the 0.57 pF of a first extraction of the clamp,
* and the gain is flat within 0.03 dB from 3.4 to 3.8 nH);
* with the series MIM it presents R_L = 90 ohm at the drain at 2.45 GHz, chosen by the swept-load
* run of R5 (benches/sweeps/loadline.py, doc/sweeps.md): the highest load line before the ss_cold
* headroom (OP1dB) falls, and the best PAE at ff_cold and ff_hot in that range. Network efficiency
* at 2.45 GHz 89.7 % from the choke's Q = 15 loss (R6; computed by loadline.py).
* Inductors: ideal L with the series R that gives Q = 15 at every frequency (at 2.45 GHz in transient).
.subckt match_out rfout feed load vss
* Lch: 3.5 nH, +j54 ohm: resonates the drain's 8.8 to 9.3 mS and the series branch's 10.0 mS of
*      susceptance, and carries the drain's DC from the feed.
Lch feed nlch 3.5n
* RLch: 3.6 ohm at 2.45 GHz, Q = 15 for Lch.
RLch nlch rfout r='2*pi*(hertz>0 ? hertz : 2.45e9)*3.5n/15'
* Co: 1.295 pF, W = L = 25.30 um at 2 fF/um2: -j50 ohm in series with the 50 ohm load gives the
*     drain 1/90 S of conductance (Q of the match 0.89), and blocks the drain's DC from the load.
XCo load rfout sky130_fd_pr__cap_mim_m3_1 W=25.30 L=25.30 MF=1 m=1
.ends match_out
