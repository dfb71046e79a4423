v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_stage: cascode gain stage with shunt feedback} -160 -340 0 0 0.4 0.4 {}
T {Cin MIM 30 x 30, MF 2: 3.6 pF blocks the pin's DC
so g keeps its bias (R1); -j18 ohm at 2.45 GHz,
folded into match_in; bottom plate on the pin side} -160 410 0 0 0.2 0.2 {}
T {Rgs, Rgs2 W 5.73 L 0.51 in parallel: 50 ohm of series gate
resistance, the stability knob. 100 ohm held K at ff_cold at 1.40
and cost 1.1 dB at ss_hot once drawn; 50 ohm keeps K above 1.5
(sp bench, extracted). L is 0.51, not 0.5: at 0.5 the kit's
generator leaves 0.34 um of body, under Magic's 0.35 um (P+ poly.1a)} 320 340 0 0 0.2 0.2 {}
T {Rf W 1.41 L 12: 3.0 kohm d-to-g feedback; at 1.2 kohm least K
at ff_cold falls to 1.04, as the feedback turns regenerative
where the stage lags past 90 deg; |S21| 13.6 dB tt in the first
cut, 11.9 dB ss_hot with Cvb drawn (sp bench, extracted)} 180 -290 0 0 0.2 0.2 {}
T {Cf MIM 22 x 22: 1 pF DC block for Rf,
-j66 ohm at 2.45 GHz beside 3 kohm;
feedback corner 52 MHz} 540 -210 0 0 0.2 0.2 {}
T {M2 W 1200 nf 240 L 0.5: CG, 240 fingers of 5 um;
at vcas 0.615 VDD (ss_cold) the CS drain keeps 0.33 V
at the 50 mA peak (R4: 0.3 V); drain 0.63 pF
as drawn (tt, drain bench; R6: at most 1.2 pF)} 860 115 0 0 0.2 0.2 {}
T {M1 W 240 nf 80 L 0.15: CS, 80 unit fingers of 3 um,
fixed (the replica is 1/10); 4 mA idle at Vgs 0.735
(ff_hot) to 0.872 V (ss_cold); 40 to 42 mA peak
at 12 dBm} 860 315 0 0 0.2 0.2 {}
N -150 300 -30 300 {lab=in}
N 30 300 150 300 {lab=g}
N 150 300 270 300 {lab=g}
N 150 -200 150 -100 {lab=g}
N 150 -100 150 300 {lab=g}
N 150 -100 270 -100 {lab=g}
N 330 300 500 300 {lab=gi}
N 500 300 680 300 {lab=gi}
N 330 -100 400 -100 {lab=f}
N 400 -100 470 -100 {lab=f}
N 530 -100 720 -100 {lab=d}
N 720 -100 720 0 {lab=d}
N 720 0 720 70 {lab=d}
N 720 0 1120 0 {lab=d}
N 560 100 590 100 {lab=vcas}
N 650 100 665 100 {lab=cg}
N 665 100 680 100 {lab=cg}
N 650 100 650 130 {lab=cg}
N 720 130 720 200 {lab=x}
N 720 200 720 270 {lab=x}
N 720 200 800 200 {lab=x}
N 720 100 840 100 {lab=vss}
N 300 -120 300 -150 {lab=vss}
N 720 300 840 300 {lab=vss}
N 840 300 840 500 {lab=vss}
N 720 330 720 500 {lab=vss}
N 300 320 300 500 {lab=vss}
N 300 500 720 500 {lab=vss}
N 720 500 840 500 {lab=vss}
N 840 500 1120 500 {lab=vss}
C {devices/iopin.sym} -150 300 0 1 {name=p1 lab=in}
C {devices/iopin.sym} 150 -200 3 0 {name=p2 lab=g}
C {devices/iopin.sym} 1120 0 0 0 {name=p3 lab=d}
C {devices/iopin.sym} 560 100 0 1 {name=p4 lab=vcas}
C {devices/iopin.sym} 1120 500 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 1 0 {name=Cin W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 300 3 0 {name=Rgs W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 180 3 0 {name=Rgs2 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 200 0 1 {name=l8 lab=vss}
N 270 180 270 300 {lab=g}
N 330 180 330 300 {lab=gi}
C {devices/lab_pin.sym} 500 300 0 0 {name=l1 lab=gi}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M1 L=0.15 W=240 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=M2 L=0.5 W=1200 nf=240 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 200 0 1 {name=l2 lab=x}
C {devices/lab_pin.sym} 840 100 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -100 1 0 {name=Rf W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 3 0 {name=Cf W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l5 lab=f}
T {Ccl MIM 30 x 30: 1.8 pF couples the clamp to g, so
the clamp follows g's mean as the adaptive bias raises it} -160 540 0 0 0.2 0.2 {}
T {Mcp, Mcn W 48 nf 16 L 0.15: anti-parallel diodes, off at
the 12 dBm point's swing; they hold the gate to +5 dBm
available at ss_cold (+2 dBm without them, R3)} -160 600 0 0 0.2 0.2 {}
N 150 300 150 340 {lab=g}
N 150 400 150 420 {lab=k}
N 110 420 150 420 {lab=k}
N 110 420 110 450 {lab=k}
N 150 420 310 420 {lab=k}
N 150 480 150 500 {lab=vss}
N 310 480 310 500 {lab=vss}
N 350 450 350 500 {lab=vss}
N 150 500 300 500 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 370 0 0 {name=Ccl W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 130 450 0 0 {name=Mcp L=0.15 W=48 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 450 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 330 450 2 0 {name=Mcn L=0.15 W=48 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 310 450 0 0 {name=l7 lab=vss}
T {Cvb MIM 30 x 30, MF 6: 10.9 pF from the CG gate bus to vss,
the cascode's own RF ground: -j6 ohm at 2.45 GHz, as the
divider's bypass gave before (R20)} 380 180 0 0 0.2 0.2 {}
T {Rv W 5.73 L 0.51: 100 ohm from the vcas pin, so that the route
to the divider (0.5 to 2 nH) no longer rings with Cvb: K 1.58
at ff_cold for any route, where 0.1 nH and no Rv gave -4.9} 380 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 100 3 0 {name=Rv W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 120 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 160 0 0 {name=Cvb W=30 L=30 MF=6 model=cap_mim_m3_1 spiceprefix=X}
N 650 190 650 210 {lab=vb}
C {devices/lab_pin.sym} 650 200 0 0 {name=l10 lab=vb}
C {sky130_fd_pr/res_high_po.sym} 650 240 0 0 {name=Rd W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=10}
C {devices/lab_pin.sym} 650 270 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 630 240 0 0 {name=l41 lab=vss}
T {Rd W 5.73 L 0.51, ten in parallel: 10 ohm in Cvb's return.
A bond inductance in vss sits in the CG gate's path to the
load's ground and makes the stage unstable (R25). 10 ohm takes
the largest stable ground inductance from under 0.025 to
0.075 nH at ff_cold for 1.0 dB of output at ss_hot; more
damping costs the function row (doc/r25_attempts)} 680 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 665 100 1 0 {name=l11 lab=cg}
