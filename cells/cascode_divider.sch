v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode_divider: vcas = 8/13 vdd, stiff under drive, near vss with en low} -160 -320 0 0 0.4 0.4 {}
T {Mip W 2, Min W 1, L 0.5: enb for the header,
thick oxide for en at vdd levels} -720 -160 0 0 0.25 0.25 {}
T {Mhd W 100 nf 10 L 0.5: header, the string carries nothing
with en low and the lower leg pulls vcas to vss.
54 to 95 ohm on over the corners: vcas sits 6 to 10 mV
under 8/13 vdd (a W 20 header lost 41 mV at tt)} 140 -140 0 0 0.25 0.25 {}
T {R1-R13: W 5.73 L 23.6, 1.41 kohm each, all alike
so that the ratio holds at every corner} -400 60 0 0 0.25 0.25 {}
T {18.4 kohm from vdd with the header on: 180 uA and 0.59 mW at tt;
4.3 kohm seen from vcas (42 kohm before R22)} -400 120 0 0 0.25 0.25 {}
T {R1-R5 upper leg, 5 units} -400 250 0 0 0.25 0.25 {}
T {vcas = 0.615 vdd: the CS drain keeps 0.33 V at the 50 mA peak at ss_cold,
and peaks at 1.66 V at ff_hot (vcas sweep)} 280 380 0 0 0.25 0.25 {}
T {R6-R13 lower leg, 8 units} -400 800 0 0 0.25 0.25 {}
T {Cb MIM 30 x 30, MF 3: 5.4 pF, vcas's bypass for supply ripple.
10 mV of vdd ripple at 1 MHz leaves 5.5 mV on vcas, 5.8 without it
(div_ripple, tt). No larger: Cb adds to Cvb in vcas's settling under
drive, and the +3 dBm hold at ss_hot, 3.6 V moves 0.15 mV of the
guard's 0.2 (large, extracted core).} 440 480 0 0 0.25 0.25 {}
T {Rb W 5.73 L 23.6, one string unit, 1.41 kohm: keeps Cb off RF.
Straight on vss, Cb put Rv across Rd and the part was stable to
0.05 nH of vss bond at ff_cold instead of 0.075 (R25). Its zero,
21 MHz, leaves the ripple at 1 MHz as it was} 440 620 0 0 0.25 0.25 {}
N 0 -220 0 -120 {lab=vdd}
N -200 -170 0 -170 {lab=vdd}
N -320 -90 -240 -90 {lab=en}
N -240 -140 -240 -40 {lab=en}
N -200 -110 -200 -70 {lab=enb}
N -200 -90 -40 -90 {lab=enb}
N -200 -10 -200 20 {lab=vss}
N -200 20 -60 20 {lab=vss}
N 0 -60 0 20 {lab=top}
N 0 20 0 50 {lab=top}
N 0 110 0 130 {lab=t1}
N 0 190 0 210 {lab=t2}
N 0 270 0 290 {lab=t3}
N 0 350 0 370 {lab=t4}
N 0 430 0 450 {lab=vcas}
N 0 440 360 440 {lab=vcas}
N 360 440 360 470 {lab=vcas}
N 0 510 0 530 {lab=b1}
N 0 590 0 610 {lab=b2}
N 0 670 0 690 {lab=b3}
N 0 750 0 770 {lab=b4}
N 0 830 0 850 {lab=b5}
N 0 910 0 930 {lab=b6}
N 0 990 0 1010 {lab=b7}
N 0 1070 0 1120 {lab=vss}
N 360 530 360 560 {lab=cbr}
N 360 620 360 1120 {lab=vss}
N 340 590 300 590 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 590 0 0 {name=Rb W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 590 0 0 {name=l20 lab=vss}
N 0 1120 360 1120 {lab=vss}
N -20 80 -60 80 {lab=vss}
N -20 160 -60 160 {lab=vss}
N -20 240 -60 240 {lab=vss}
N -20 320 -60 320 {lab=vss}
N -20 400 -60 400 {lab=vss}
N -20 480 -60 480 {lab=vss}
N -20 560 -60 560 {lab=vss}
N -20 640 -60 640 {lab=vss}
N -20 720 -60 720 {lab=vss}
N -20 800 -60 800 {lab=vss}
N -20 880 -60 880 {lab=vss}
N -20 960 -60 960 {lab=vss}
N -20 1040 -60 1040 {lab=vss}
N -60 20 -60 1120 {lab=vss}
N -60 1120 0 1120 {lab=vss}
C {devices/iopin.sym} -320 -90 2 0 {name=p1 lab=en}
C {devices/iopin.sym} 0 -220 3 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 440 440 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} 0 1160 1 0 {name=p4 lab=vss}
N 0 1120 0 1160 {lab=vss}
N 360 440 440 440 {lab=vcas}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -220 -140 0 0 {name=Mip L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -200 -140 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -220 -40 0 0 {name=Min L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -200 -40 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -90 0 0 {name=Mhd L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -40 -90 0 0 {name=l4 lab=enb}
C {devices/lab_pin.sym} 0 20 0 1 {name=l5 lab=top}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=R1 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R2 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R3 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R4 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R5 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R6 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=R7 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R8 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R9 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R10 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R11 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=R12 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R13 W=5.73 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 500 0 0 {name=Cb W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
