v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adaptive_bias: two subthreshold stages raise the CS gate's mean with drive (g = vrep at idle)} -2000 -1600 0 0 0.4 0.4 {}
T {Mpb W 0.42 L 20: gate at enb (0 V when on),
1.1 to 2 uA for Mpc in 8 um2, most of the
block's 1.3 to 3.9 uA idle, off with en low} -1560 -1275 0 0 0.2 0.2 {}
T {Mpc W 1 L 0.5: follower from vrep,
vc = vrep + 0.85 to 1.13 V (1.79 V tt)
for Mc's gate; own n-well at vc} -1560 -925 0 0 0.2 0.2 {}
T {Cvc 15.6 x 15.6, 0.5 pF: holds vc
against Mc's gate coupling at RF
(vc dipped 0.6 V without it)} -1280 -1020 0 0 0.2 0.2 {}
T {Cs 11 x 11, 0.25 pF: couples 0.9 of
g's swing onto M1's gate (about
25 fF on a); within the 0.3 pF limit} -1850 -60 0 0 0.2 0.2 {}
T {R1 W 0.35 L 99, 100 k: upper leg,
a = 0.65 vrep, a scaled copy
of vrep with no VDD in it} -1280 -425 0 0 0.2 0.2 {}
T {R2 W 0.35 L 185, 186 k: M1 0.28 V
under the CS gate; 2.9 uA from vrep;
R1||R2 = 65 k: 20 ns, Re Y at g 0.01 mS} -1280 75 0 0 0.2 0.2 {}
T {Mc g5v0d10v5 W 10 nf 2 L 0.5: cascode,
M1's drain at 0.9 to 1.0 V while dp goes
up to 3.6 V; M1's |Vgd| 1.5 V at 1.2 V drive} 120 -525 0 0 0.2 0.2 {}
T {M1 W 6 nf 2 L 0.15: two CS unit fingers,
threshold tracks vrep; idle 0.7 uA tt,
mean current exponential in drive} 120 -175 0 0 0.2 0.2 {}
T {Ml W 3 L 0.15: one CS finger at vrep
(1/80 of 4 mA) caps M1's mean
current at the CS density} 120 175 0 0 0.2 0.2 {}
T {Cs1 15.6 x 15.6, 0.5 pF: holds s1
over the RF cycle, so Ml caps
M1's mean current, not its peaks} 520 55 0 0 0.2 0.2 {}
T {M2r W 40 nf 8 L 1: copy of M2,
drain within 0.3 V of M2's,
feeds the return mirror} -660 -1300 0 0 0.2 0.2 {}
T {Mpd W 20 nf 4 L 1: diode
of the 1:2 mirror; L 1 so
that M2 and M2r match} 40 -1330 0 0 0.2 0.2 {}
T {R3 W 0.35 L 150, 150 k:
M2 stays off until M1's mean
passes Vsg/R3, about 7 uA} 270 -1330 0 0 0.2 0.2 {}
T {M2 W 40 nf 8 L 1: 2 x Mpd,
subthreshold at idle, pushes
up to 80 uA into vg1} 680 -1225 0 0 0.2 0.2 {}
T {Mno W 6 nf 2 L 1: sinks from vrep
what M2 pushes in through RA,
net pull on vrep 2.0 to 3.5 uA} -880 -650 0 0 0.2 0.2 {}
T {Mnd W 6 nf 2 L 1: return diode,
push against return 4 % sigma
at 100 uA (13 % at W 3 L 0.15)} -360 -650 0 0 0.2 0.2 {}
T {RA W 1.41 L 7.5, 2.0 k:
rise = RA x I(M2),
80 mV at 40 uA} 920 -675 0 0 0.2 0.2 {}
T {CB 15.6 x 15.6, 0.5 pF: 130 ohm
at 2.45 GHz, vg1 keeps 3 %
of g's swing} 1270 -675 0 0 0.2 0.2 {}
T {Rg W 1.41 L 16.2, 4 k:
g's only DC path, keeps
the RF at g off vg1} 1380 -1000 0 0 0.2 0.2 {}
T {Mip W 2 L 0.5: en's inverter, twice
Min so that it trips near 1.5 V,
thick oxide since en swings to vdd} -1990 -1115 0 0 0.2 0.2 {}
T {Min W 1 L 0.5: enb at vss with
en high, neither device draws
current with en at a rail} -1990 -1025 0 0 0.2 0.2 {}
T {Mgo W 1 L 0.5: holds vg1, and g through
Rg, at vss once en is low and vrep falls,
off at en high (pA at vg1's 0.8 V)} 120 -905 0 0 0.2 0.2 {}
N -2000 -1400 -1860 -1400 {lab=vdd}
N -1860 -1400 -1680 -1400 {lab=vdd}
N -1860 -1400 -1860 -1330 {lab=vdd}
N -1680 -1400 -380 -1400 {lab=vdd}
N -380 -1400 20 -1400 {lab=vdd}
N 20 -1400 250 -1400 {lab=vdd}
N 250 -1400 570 -1400 {lab=vdd}
N -2000 500 -1400 500 {lab=vss}
N -1400 500 20 500 {lab=vss}
N 20 500 400 500 {lab=vss}
N 400 500 1150 500 {lab=vss}
N -1680 -1400 -1680 -1280 {lab=vdd}
N -1680 -1220 -1680 -1050 {lab=vc}
N -1680 -1050 -1680 -930 {lab=vc}
N -1680 -900 -1620 -900 {lab=vc}
N -1620 -900 -1620 -1050 {lab=vc}
N -1680 -1050 -1620 -1050 {lab=vc}
N -1620 -1050 -1400 -1050 {lab=vc}
N -1400 -1050 -1400 -1030 {lab=vc}
N -1400 -1050 -1100 -1050 {lab=vc}
N -1100 -1050 -900 -1050 {lab=vc}
N -900 -1050 -900 -500 {lab=vc}
N -900 -500 -20 -500 {lab=vc}
N -2000 -900 -1850 -900 {lab=vrep}
N -1850 -900 -1720 -900 {lab=vrep}
N -1850 -900 -1850 -600 {lab=vrep}
N -1850 -600 -1400 -600 {lab=vrep}
N -1400 -600 -1400 -430 {lab=vrep}
N -2000 -150 -1780 -150 {lab=g}
N -1720 -150 -1400 -150 {lab=a}
N -1400 -150 -600 -150 {lab=a}
N -600 -150 -20 -150 {lab=a}
N -1400 -370 -1400 -150 {lab=a}
N -1400 -150 -1400 70 {lab=a}
N -1400 130 -1400 500 {lab=vss}
N 20 -470 20 -320 {lab=d1}
N 20 -320 20 -180 {lab=d1}
N 20 -120 20 0 {lab=s1}
N 20 0 20 170 {lab=s1}
N 20 0 150 0 {lab=s1}
N 150 0 400 0 {lab=s1}
N 400 0 400 50 {lab=s1}
N 400 110 400 500 {lab=vss}
N 20 230 20 500 {lab=vss}
N 20 -530 20 -1100 {lab=dp}
N -380 -1400 -380 -1230 {lab=vdd}
N 20 -1400 20 -1230 {lab=vdd}
N 250 -1400 250 -1230 {lab=vdd}
N 570 -1400 570 -1230 {lab=vdd}
N -340 -1200 -100 -1200 {lab=dp}
N -100 -1200 -20 -1200 {lab=dp}
N -100 -1200 -100 -1130 {lab=dp}
N -100 -1130 20 -1130 {lab=dp}
N 20 -1170 20 -1130 {lab=dp}
N 20 -1130 20 -1100 {lab=dp}
N 20 -1100 250 -1100 {lab=dp}
N 250 -1170 250 -1100 {lab=dp}
N 250 -1100 400 -1100 {lab=dp}
N 400 -1100 480 -1100 {lab=dp}
N 480 -1100 480 -1200 {lab=dp}
N 480 -1200 530 -1200 {lab=dp}
N -380 -1170 -380 -1000 {lab=nr}
N -380 -1000 -380 -780 {lab=nr}
N -680 -750 -520 -750 {lab=nr}
N -520 -750 -420 -750 {lab=nr}
N -520 -750 -520 -1000 {lab=nr}
N -520 -1000 -380 -1000 {lab=nr}
N -720 -780 -720 -850 {lab=vrep}
N -720 -720 -720 -690 {lab=vss}
N -380 -720 -380 -690 {lab=vss}
N -1400 -970 -1400 -940 {lab=vss}
N -1680 -870 -1680 -840 {lab=vss}
N 570 -1170 570 -1000 {lab=vg1}
N 570 -1000 570 -800 {lab=vg1}
N 570 -800 800 -800 {lab=vg1}
N 800 -800 1150 -800 {lab=vg1}
N 1150 -800 1470 -800 {lab=vg1}
N 800 -800 800 -680 {lab=vg1}
N 800 -620 800 -550 {lab=vrep}
N 1150 -800 1150 -680 {lab=vg1}
N 1150 -620 1150 500 {lab=vss}
N 1530 -800 1800 -800 {lab=g}
N -2000 -1250 -1900 -1250 {lab=en}
N -1900 -1300 -1900 -1250 {lab=en}
N -1900 -1250 -1900 -1200 {lab=en}
N -1860 -1270 -1860 -1250 {lab=enb}
N -1860 -1250 -1860 -1230 {lab=enb}
N -1860 -1250 -1720 -1250 {lab=enb}
N -1860 -1170 -1860 -1140 {lab=vss}
N 490 -910 490 -1000 {lab=vg1}
N 490 -1000 570 -1000 {lab=vg1}
N 490 -850 490 -820 {lab=vss}
C {devices/iopin.sym} -2000 -150 0 1 {name=p1 lab=g}
C {devices/iopin.sym} -2000 -900 0 1 {name=p2 lab=vrep}
C {devices/iopin.sym} -2000 -1250 0 1 {name=p5 lab=en}
C {devices/iopin.sym} -2000 -1400 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -2000 500 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1700 -1250 0 0 {name=Mpb L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1680 -1250 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1700 -900 0 0 {name=Mpc L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1680 -840 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -1000 0 0 {name=Cvc W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1400 -940 0 1 {name=l4 lab=vss}
C {devices/lab_wire.sym} -1100 -1050 0 0 {name=l5 lab=vc}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1750 -150 3 0 {name=Cs W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1400 -400 0 0 {name=R1 W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1420 -400 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -1400 100 0 0 {name=R2 W=0.35 L=185 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1420 100 0 0 {name=l7 lab=vss}
C {devices/lab_wire.sym} -600 -150 0 0 {name=l8 lab=a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -500 0 0 {name=Mc L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l9 lab=vss}
C {devices/lab_wire.sym} 20 -320 0 0 {name=l10 lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M1 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Ml L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 lab=vrep}
C {devices/lab_pin.sym} 20 200 0 1 {name=l13 lab=vss}
C {devices/lab_wire.sym} 150 0 0 0 {name=l14 lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 80 0 0 {name=Cs1 W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -360 -1200 0 1 {name=M2r L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -1200 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1200 0 0 {name=Mpd L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 250 -1200 0 0 {name=R3 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 230 -1200 0 0 {name=l17 lab=vss}
C {devices/lab_wire.sym} 400 -1100 0 0 {name=l18 lab=dp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 -1200 0 0 {name=M2 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 570 -1200 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 -750 0 1 {name=Mno L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -720 -850 0 0 {name=l21 lab=vrep}
C {devices/lab_pin.sym} -720 -750 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -720 -690 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -750 0 0 {name=Mnd L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -750 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} -380 -690 0 1 {name=l25 lab=vss}
C {devices/lab_wire.sym} -520 -1000 0 0 {name=l26 lab=nr}
C {devices/lab_wire.sym} 570 -1000 0 0 {name=l27 lab=vg1}
C {sky130_fd_pr/res_high_po.sym} 800 -650 0 0 {name=RA W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 800 -550 0 1 {name=l29 lab=vrep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -650 0 0 {name=CB W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1500 -800 3 0 {name=Rg W=1.41 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -780 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1800 -800 0 1 {name=l31 lab=g}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1880 -1300 0 0 {name=Mip L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1860 -1300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1880 -1200 0 0 {name=Min L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1860 -1200 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} -1860 -1140 0 1 {name=l34 lab=vss}
C {devices/lab_wire.sym} -1780 -1250 0 0 {name=l35 lab=enb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 470 -880 0 0 {name=Mgo L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 450 -880 0 0 {name=l36 lab=enb}
C {devices/lab_pin.sym} 490 -880 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 490 -820 0 1 {name=l38 lab=vss}
