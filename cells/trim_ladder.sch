v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_ladder: ibias = IREF (16 + code)/8, sunk from the replica mirror} -60 -460 0 0 0.4 0.4 {}
T {Every leg runs at the diode's density (1.25 uA a finger) over 8/n unit resistors,
so a leg's current is IREF times a resistor ratio. A code step adds one finger unit:
k rises 1/8 (4.2 % of code 1000) a step.} -60 -420 0 0 0.25 0.25 {}
T {Md 8 x W 1 L 4: reference diode at
1.25 uA a finger, gm/Id about 5} -260 140 0 0 0.25 0.25 {}
T {Rd W 0.69 L 84: unit, 40 kohm,
0.4 V of degeneration at 10 uA} -260 220 0 0 0.25 0.25 {}
T {Mk 16 x W 1 L 4: base leg,
20 uA always on (k = 2 at 0000)} 340 140 0 0 0.25 0.25 {}
T {Rk1 || Rk2: R/2 for 16 fingers} 340 200 0 0 0.25 0.25 {}
T {M3, M2, M1, M0: 8, 4, 2, 1 fingers of W 1 L 4
at the diode density (10, 5, 2.5, 1.25 uA)} 580 30 0 0 0.25 0.25 {}
T {unit resistors in series: 1, 2, 4 and 8 R
for 8, 4, 2 and 1 fingers} 1200 300 0 0 0.25 0.25 {}
T {S3-S0 W 1 L 0.5: switches in the drains,
out of the ratio; thick oxide for 3.6 V gate levels} 580 -260 0 0 0.25 0.25 {}
T {Sen W 4 L 0.5: cuts the output with en low while
IREF still flows in Md, so the wake is quick;
on, it drops 0.05 V (tt) to 0.15 V (ss) at 30 uA;
thick oxide for en} 1440 -430 0 0 0.25 0.25 {}
N 320 -300 1320 -300 {lab=ib}
N -60 -200 120 -200 {lab=iref}
N 120 -200 120 -60 {lab=iref}
N 120 -60 120 -30 {lab=iref}
N 80 -60 1080 -60 {lab=iref}
N 80 0 80 -60 {lab=iref}
N 280 0 280 -60 {lab=iref}
N 480 0 480 -60 {lab=iref}
N 680 0 680 -60 {lab=iref}
N 880 0 880 -60 {lab=iref}
N 1080 0 1080 -60 {lab=iref}
N 320 -30 320 -300 {lab=ib}
N 520 -180 520 -300 {lab=ib}
N 520 -120 520 -30 {}
N 420 -150 480 -150 {}
N 720 -180 720 -300 {lab=ib}
N 720 -120 720 -30 {}
N 620 -150 680 -150 {}
N 920 -180 920 -300 {lab=ib}
N 920 -120 920 -30 {}
N 820 -150 880 -150 {}
N 1120 -180 1120 -300 {lab=ib}
N 1120 -120 1120 -30 {}
N 1020 -150 1080 -150 {}
N 1200 -390 1280 -390 {lab=en}
N 1320 -360 1320 -300 {lab=ib}
N 1320 -420 1320 -460 {lab=ibias}
N 1320 -460 1400 -460 {lab=ibias}
N 120 30 120 60 {}
N 320 30 320 60 {}
N 520 30 520 60 {}
N 720 30 720 60 {}
N 920 30 920 60 {}
N 1120 30 1120 60 {}
N 320 60 400 60 {}
N 320 120 400 120 {lab=vss}
N 720 120 720 140 {}
N 920 120 920 140 {}
N 920 200 920 220 {}
N 920 280 920 300 {}
N 1120 120 1120 140 {}
N 1120 200 1120 220 {}
N 1120 280 1120 300 {}
N 1120 360 1120 380 {}
N 1120 440 1120 460 {}
N 1120 520 1120 540 {}
N 1120 600 1120 620 {}
N 120 120 120 760 {lab=vss}
N 320 120 320 760 {lab=vss}
N 520 120 520 760 {lab=vss}
N 720 200 720 760 {lab=vss}
N 920 360 920 760 {lab=vss}
N 1120 680 1120 760 {lab=vss}
N 120 760 1240 760 {lab=vss}
C {devices/iopin.sym} -60 -200 2 0 {name=p1 lab=iref}
C {devices/iopin.sym} 1020 -150 2 0 {name=p2 lab=t0}
C {devices/iopin.sym} 820 -150 2 0 {name=p3 lab=t1}
C {devices/iopin.sym} 620 -150 2 0 {name=p4 lab=t2}
C {devices/iopin.sym} 420 -150 2 0 {name=p5 lab=t3}
C {devices/iopin.sym} 1200 -390 2 0 {name=p6 lab=en}
C {devices/iopin.sym} 1400 -460 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} 1400 -540 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 1240 760 0 0 {name=p9 lab=vss}
T {vdd: no device here, kept for the macro pin order} 1440 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=Md L=4 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=Mk L=4 W=16 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=M3 L=4 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=M2 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M1 L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=M0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 0 0 1 {name=lb1 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=lb2 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=lb3 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=lb4 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=lb5 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=lb6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -150 0 0 {name=S3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 1 {name=lb7 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -150 0 0 {name=S2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -150 0 1 {name=lb8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -150 0 0 {name=S1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -150 0 1 {name=lb9 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -150 0 0 {name=S0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=lb10 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -390 0 0 {name=Sen L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -390 0 1 {name=lb29 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 0 {name=lb30 lab=ib}
C {sky130_fd_pr/res_high_po.sym} 120 90 0 0 {name=Rd W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 90 0 0 {name=lb11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 90 0 0 {name=Rk1 W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 90 0 0 {name=lb12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 90 0 0 {name=Rk2 W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 90 0 0 {name=lb13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 90 0 0 {name=R3a W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 90 0 0 {name=lb14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 90 0 0 {name=R2a W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 90 0 0 {name=lb15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 170 0 0 {name=R2b W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=lb16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 90 0 0 {name=R1a W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 90 0 0 {name=lb17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 170 0 0 {name=R1b W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=lb18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 250 0 0 {name=R1c W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 250 0 0 {name=lb19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 330 0 0 {name=R1d W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 330 0 0 {name=lb20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 90 0 0 {name=R0a W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 90 0 0 {name=lb21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 170 0 0 {name=R0b W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=lb22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 250 0 0 {name=R0c W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 250 0 0 {name=lb23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 330 0 0 {name=R0d W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 330 0 0 {name=lb24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 410 0 0 {name=R0e W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 410 0 0 {name=lb25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 490 0 0 {name=R0f W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 490 0 0 {name=lb26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 570 0 0 {name=R0g W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 570 0 0 {name=lb27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 650 0 0 {name=R0h W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 650 0 0 {name=lb28 lab=vss}
