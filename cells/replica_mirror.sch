v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_mirror: 1/10 replica of the pa_stage CS-CG stack, diode-closed through a folded cascode and a follower} -600 -640 0 0 0.4 0.4 {}
T {Mpn W 12 nf 1 L 2
one unit, ibias/3 = 10 uA into Mnd} -440 -370 0 0 0.2 0.2 {}
T {Mnd W 5 nf 1 L 1
n mirror diode at 10 uA
2 uA a square, Vov about 0.2 V} -440 370 0 0 0.2 0.2 {}
T {Mpd W 36 nf 3 L 2
diode, 3 units of 12/2 at 10 uA each
Vdsat about 0.26 V, 72 um2 for 0.9 % sigma} 80 -470 0 0 0.2 0.2 {}
T {Mpdc W 60 nf 6 L 0.5
cascode at Mfd's density (5 uA a 10 um finger)
holds Mpd at Mpo's Vsd for the 14:1 ratio} 100 -320 0 0 0.2 0.2 {}
T {Rb W 1.41 L 40, about 9.5 kohm
0.29 V at 30 uA below pg:
Mpo keeps 0.47 V, above its 0.26 V Vdsat} 130 -175 0 0 0.2 0.2 {}
T {Mpo W 504 nf 42 L 2
42 units, 14 x ibias = 420 uA into top
400 uA replica plus 20 uA fold} 580 -470 0 0 0.2 0.2 {}
T {Mcg W 125 nf 25 L 0.5
CG unit finger of 5 um, 240/10 + 1 fingers
the extra one cancels 11 mV of DIBL (R2)} 600 -5 0 0 0.2 0.2 {}
T {Mcs W 24 nf 8 L 0.15
8 gain-device fingers of 3 um (1/10, R7)
0.4 mA, gm/Id about 12} 580 390 0 0 0.2 0.2 {}
T {Mfd W 40 nf 4 L 0.5
folds top minus replica (20 uA) into fg
gm/Id about 15 keeps the top pole
far above the 50 MHz unity gain} 1170 -150 0 0 0.2 0.2 {}
T {Mns W 10 nf 2 L 1
2 units, 20 uA fold sink
5 % of the replica current} 1080 390 0 0 0.2 0.2 {}
T {Cc W 24.92 L 24.92 MF 4, 5.03 pF at tt
4 units within the MIM generator's 30 um
dominant pole at fg, unity gain near 50 MHz
phase margin about 77 deg at tt} 1380 150 0 0 0.2 0.2 {}
T {Mf W 10 nf 2 L 0.5
follower fg to vri at 50 uA, gm/Id about 11
thick oxide, drain at vdd} 1580 -40 0 0 0.2 0.2 {}
T {Mnf W 25 nf 5 L 1
5 units, 50 uA follower bias
40 uA left with 10 uA pushed into vrep} 1580 390 0 0 0.2 0.2 {}
T {Riso W 1.41 L 1, about 0.5 kohm
PM above 50 deg for 1 to 100 pF on vrep
5 mV lost at 10 uA pushed in} 1640 250 0 0 0.2 0.2 {}
T {Mpu W 1 L 0.5
en low pulls pg to vdd, p mirror off
while ibias floats (ladder cut)} -300 -185 0 0 0.2 0.2 {}
T {Mip W 2 L 0.5
enb for Mfo, thick oxide
p twice n for a trip near vdd/2} -140 35 0 0 0.2 0.2 {}
T {Min W 1 L 0.5
thick oxide, en swings to vdd} -140 160 0 0 0.2 0.2 {}
T {Mfo W 1 L 0.5
en low holds fg at vss, Mf off
vrep left to the adaptive bias pull-down} 590 165 0 0 0.2 0.2 {}
N -600 -500 -550 -500 {lab=vdd}
N -550 -500 -520 -500 {lab=vdd}
N -520 -500 20 -500 {lab=vdd}
N 20 -500 50 -500 {lab=vdd}
N 50 -500 520 -500 {lab=vdd}
N 520 -500 550 -500 {lab=vdd}
N 550 -500 1520 -500 {lab=vdd}
N -600 500 -550 500 {lab=vss}
N -550 500 -520 500 {lab=vss}
N -520 500 520 500 {lab=vss}
N 520 500 550 500 {lab=vss}
N 550 500 1020 500 {lab=vss}
N 1020 500 1050 500 {lab=vss}
N 1050 500 1520 500 {lab=vss}
N 1520 500 1550 500 {lab=vss}
N -520 -430 -520 -500 {lab=vdd}
N -520 -400 -550 -400 {lab=vdd}
N -550 -400 -550 -500 {lab=vdd}
N -480 -400 -120 -400 {lab=pg}
N -520 -370 -520 300 {lab=nb}
N -520 300 -520 320 {lab=nb}
N -520 380 -520 500 {lab=vss}
N -520 350 -550 350 {lab=vss}
N -550 350 -550 500 {lab=vss}
N -480 350 -460 350 {lab=nb}
N -460 350 -460 300 {lab=nb}
N -520 300 -460 300 {lab=nb}
N -460 300 960 300 {lab=nb}
N 20 -430 20 -500 {lab=vdd}
N 20 -400 50 -400 {lab=vdd}
N 50 -400 50 -500 {lab=vdd}
N -20 -400 -120 -400 {lab=pg}
N -120 -400 -120 -200 {lab=pg}
N -120 -200 20 -200 {lab=pg}
N 20 -370 20 -280 {lab=pc}
N 20 -250 -40 -250 {lab=vdd}
N 60 -250 80 -250 {lab=ibias}
N 20 -220 20 -200 {lab=pg}
N 20 -200 20 -180 {lab=pg}
N 0 -150 -20 -150 {lab=vss}
N 20 -120 20 -60 {lab=ibias}
N 20 -60 -100 -60 {lab=ibias}
N 20 -200 460 -200 {lab=pg}
N 460 -200 460 -400 {lab=pg}
N 460 -400 480 -400 {lab=pg}
N 520 -430 520 -500 {lab=vdd}
N 520 -400 550 -400 {lab=vdd}
N 550 -400 550 -500 {lab=vdd}
N 520 -370 520 -150 {lab=top}
N 520 -150 520 -80 {lab=top}
N 520 -150 1020 -150 {lab=top}
N 480 -50 400 -50 {lab=vcas}
N 520 -50 600 -50 {lab=vss}
N 520 -20 520 320 {lab=rcs_d}
N 520 380 520 500 {lab=vss}
N 520 350 550 350 {lab=vss}
N 550 350 550 500 {lab=vss}
N 480 350 440 350 {lab=vri}
N 1020 -150 1020 -130 {lab=top}
N 980 -100 960 -100 {lab=ibias}
N 1020 -100 1100 -100 {lab=vdd}
N 1020 -70 1020 70 {lab=fg}
N 1020 70 1020 100 {lab=fg}
N 1020 100 1020 320 {lab=fg}
N 960 300 960 350 {lab=nb}
N 960 350 980 350 {lab=nb}
N 960 300 1460 300 {lab=nb}
N 1020 380 1020 500 {lab=vss}
N 1020 350 1050 350 {lab=vss}
N 1050 350 1050 500 {lab=vss}
N 1020 100 1250 100 {lab=fg}
N 1250 100 1250 140 {lab=fg}
N 1250 100 1480 100 {lab=fg}
N 1250 200 1250 230 {lab=vss}
N 1520 70 1520 -500 {lab=vdd}
N 1520 100 1600 100 {lab=vss}
N 1520 130 1520 200 {lab=vri}
N 1520 200 1520 320 {lab=vri}
N 1460 300 1460 350 {lab=nb}
N 1460 350 1480 350 {lab=nb}
N 1520 380 1520 500 {lab=vss}
N 1520 350 1550 350 {lab=vss}
N 1550 350 1550 500 {lab=vss}
N 1520 200 1670 200 {lab=vri}
N 1730 200 1800 200 {lab=vrep}
N 1700 220 1700 240 {lab=vss}
N -440 130 -320 130 {lab=en}
N -320 80 -320 130 {lab=en}
N -320 130 -320 180 {lab=en}
N -320 -290 -320 80 {lab=en}
N -320 -290 -260 -290 {lab=en}
N -280 50 -280 30 {lab=vdd}
N -280 80 -200 80 {lab=vdd}
N -280 110 -280 130 {lab=enb}
N -280 130 -280 150 {lab=enb}
N -280 180 -200 180 {lab=vss}
N -280 210 -280 230 {lab=vss}
N -220 -320 -220 -340 {lab=vdd}
N -220 -290 -160 -290 {lab=vdd}
N -220 -260 -220 -200 {lab=pg}
N -220 -200 -120 -200 {lab=pg}
N -280 130 820 130 {lab=enb}
N 860 100 860 70 {lab=fg}
N 860 70 1020 70 {lab=fg}
N 860 130 940 130 {lab=vss}
N 860 160 860 180 {lab=vss}
C {devices/iopin.sym} -100 -60 0 1 {name=p1 lab=ibias}
C {devices/iopin.sym} 400 -50 0 1 {name=p2 lab=vcas}
C {devices/iopin.sym} 1800 200 0 0 {name=p3 lab=vrep}
C {devices/iopin.sym} -440 130 0 1 {name=p6 lab=en}
C {devices/iopin.sym} -600 -500 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 500 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -400 0 1 {name=Mpn L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 350 0 1 {name=Mnd L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=Mpd L=2 W=36 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -250 0 1 {name=Mpdc L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 -150 0 0 {name=Rb W=1.41 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -400 0 0 {name=Mpo L=2 W=504 nf=42 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -50 0 0 {name=Mcg L=0.5 W=125 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=Mcs L=0.15 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=Mfd L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 350 0 0 {name=Mns L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 170 0 0 {name=Cc W=24.92 L=24.92 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 100 0 0 {name=Mf L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 350 0 0 {name=Mnf L=1 W=25 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1700 200 3 0 {name=Riso W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -240 -290 0 0 {name=Mpu L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 80 0 0 {name=Mip L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 180 0 0 {name=Min L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 130 0 0 {name=Mfo L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -40 -250 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -250 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 440 350 0 0 {name=l5 lab=vri}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 1250 230 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -220 -340 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -160 -290 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -280 30 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -200 80 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -200 180 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -280 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 940 130 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 860 180 0 1 {name=l25 lab=vss}
C {devices/lab_wire.sym} 20 -330 3 0 {name=l11 lab=pc}
C {devices/lab_wire.sym} 260 -200 0 0 {name=l12 lab=pg}
C {devices/lab_wire.sym} 770 -150 0 0 {name=l13 lab=top}
C {devices/lab_wire.sym} 520 150 3 0 {name=l14 lab=rcs_d}
C {devices/lab_wire.sym} 1150 100 0 0 {name=l15 lab=fg}
C {devices/lab_wire.sym} 200 300 0 0 {name=l16 lab=nb}
C {devices/lab_wire.sym} 1600 200 0 0 {name=l17 lab=vri}
C {devices/lab_wire.sym} 300 130 0 0 {name=l26 lab=enb}
