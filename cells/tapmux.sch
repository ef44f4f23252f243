v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static, minimum size} 30 152 0 0 0.2 0.2 {}
T {minimum, keeps the tap under 330 ff} 2870 -100 0 1 0.2 0.2 {}
T {about 25 kohm at ss_cold, 1.24 v} 3200 -100 0 0 0.2 0.2 {}
T {each tap and vtap see a
single gate's junctions} 2800 50 0 0 0.2 0.2 {}
T {vtap bus along 32 switches
and to the comparator} 3440 80 0 0 0.2 0.2 {}
T {select complements} -80 360 0 0 0.3 0.3 {}
T {predecode, active low} 800 360 0 0 0.3 0.3 {}
T {one switch a tap} 1960 360 0 0 0.3 0.3 {}
N 20 -180 50 -180 {}
N 20 120 50 120 {}
N 20 -210 20 -420 {}
N 20 150 20 320 {}
N -20 -180 -20 40 {bus=true}
N -20 40 -20 120 {bus=true}
N 20 -150 20 40 {bus=true}
N 20 40 20 90 {bus=true}
N -260 40 -20 40 {bus=true}
N 20 40 120 40 {bus=true}
N 440 -300 470 -300 {}
N 680 -300 650 -300 {}
N 440 -60 470 -60 {}
N 440 120 410 120 {}
N 440 -330 440 -420 {}
N 680 -330 680 -420 {}
N 440 150 440 320 {}
N 440 -270 440 -230 {bus=true}
N 440 -230 570 -230 {bus=true}
N 570 -230 680 -230 {bus=true}
N 680 -230 680 -270 {bus=true}
N 440 -90 440 -230 {bus=true}
N 440 -30 440 90 {bus=true}
N 400 -300 400 -180 {bus=true}
N 400 -180 400 -60 {bus=true}
N 400 -180 340 -180 {bus=true}
N 720 -300 720 0 {bus=true}
N 720 0 720 120 {bus=true}
N 720 120 480 120 {bus=true}
N 720 0 780 0 {bus=true}
N 570 -230 570 -180 {bus=true}
N 1020 -300 1050 -300 {}
N 1320 -300 1350 -300 {}
N 1580 -300 1550 -300 {}
N 1020 -60 1050 -60 {}
N 1020 60 1050 60 {}
N 1020 180 990 180 {}
N 1020 -330 1020 -420 {}
N 1320 -330 1320 -420 {}
N 1580 -330 1580 -420 {}
N 1020 210 1020 320 {}
N 1020 -270 1020 -230 {bus=true}
N 1020 -230 1320 -230 {bus=true}
N 1320 -230 1450 -230 {bus=true}
N 1450 -230 1580 -230 {bus=true}
N 1580 -230 1580 -270 {bus=true}
N 1320 -270 1320 -230 {bus=true}
N 1020 -90 1020 -230 {bus=true}
N 1020 -30 1020 30 {bus=true}
N 1020 90 1020 150 {bus=true}
N 980 -300 980 -180 {bus=true}
N 980 -180 980 -60 {bus=true}
N 980 -180 920 -180 {bus=true}
N 1620 -300 1620 0 {bus=true}
N 1620 0 1620 180 {bus=true}
N 1620 180 1060 180 {bus=true}
N 1620 0 1680 0 {bus=true}
N 1450 -230 1450 -180 {bus=true}
N 2020 -300 2050 -300 {}
N 2020 -180 2050 -180 {}
N 2020 120 2050 120 {}
N 2280 120 2250 120 {}
N 2020 -330 2020 -420 {}
N 2020 150 2020 320 {}
N 2280 150 2280 320 {}
N 2020 -270 2020 -210 {bus=true}
N 2020 -150 2020 40 {bus=true}
N 2020 40 2020 90 {bus=true}
N 2020 40 2280 40 {bus=true}
N 2280 40 2280 90 {bus=true}
N 1980 -300 1840 -300 {bus=true}
N 1840 -300 1840 -60 {bus=true}
N 1840 -60 1840 120 {bus=true}
N 1840 120 1980 120 {bus=true}
N 1840 -60 1780 -60 {bus=true}
N 2540 -180 2570 -180 {}
N 2540 120 2570 120 {}
N 2540 -210 2540 -420 {}
N 2540 150 2540 320 {}
N 2280 40 2500 40 {bus=true}
N 2500 -180 2500 40 {bus=true}
N 2500 40 2500 120 {bus=true}
N 2540 -150 2540 40 {bus=true}
N 2540 40 2540 90 {bus=true}
N 2920 -60 2950 -60 {}
N 3140 -60 3110 -60 {}
N 2920 -90 2920 -130 {}
N 2920 -130 3140 -130 {}
N 3140 -130 3420 -130 {}
N 3420 -130 3540 -130 {}
N 3140 -90 3140 -130 {}
N 2920 -30 2920 10 {bus=true}
N 2920 10 3140 10 {bus=true}
N 3140 10 3140 -30 {bus=true}
N 2920 10 2800 10 {bus=true}
N 2880 -60 2840 -60 {bus=true}
N 2540 40 3220 40 {bus=true}
N 3220 40 3220 -60 {bus=true}
N 3220 -60 3180 -60 {bus=true}
N -260 -420 20 -420 {}
N 20 -420 440 -420 {}
N 440 -420 680 -420 {}
N 680 -420 1020 -420 {}
N 1020 -420 1320 -420 {}
N 1320 -420 1580 -420 {}
N 1580 -420 2020 -420 {}
N 2020 -420 2540 -420 {}
N -260 320 20 320 {}
N 20 320 440 320 {}
N 440 320 1020 320 {}
N 1020 320 2020 320 {}
N 2020 320 2280 320 {}
N 2280 320 2540 320 {}
N 2540 320 3420 320 {}
C {ipin.sym} -260 -300 0 0 {name=p1 lab=t[0..31]}
C {ipin.sym} -260 40 0 0 {name=p2 lab=c[0..4]}
C {opin.sym} 3540 -130 0 0 {name=p3 lab=vtap}
C {iopin.sym} -260 -420 0 1 {name=p4 lab=vdd}
C {iopin.sym} -260 320 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 50 -180 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 50 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l8 lab=c[0..4]_b}
C {lab_pin.sym} 470 -300 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 650 -300 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 470 -60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 410 120 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 440 30 0 1 {name=w13 lab=pa[0..3]_s0}
C {lab_pin.sym} 340 -180 0 0 {name=l14 lab=2*(c0_b,c0)}
C {lab_pin.sym} 780 0 0 1 {name=l15 lab=c1_b*2,c1*2}
C {lab_pin.sym} 570 -180 0 1 {name=l16 lab=pa_b[0..3]}
C {lab_pin.sym} 1050 -300 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1350 -300 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1550 -300 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1050 -60 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1050 60 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 990 180 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=w23 lab=pb[0..7]_s0}
C {lab_pin.sym} 1020 120 0 1 {name=w24 lab=pb[0..7]_s1}
C {lab_pin.sym} 920 -180 0 0 {name=l25 lab=4*(c2_b,c2)}
C {lab_pin.sym} 1280 -300 0 0 {name=l26 lab=2*(c3_b*2,c3*2)}
C {lab_pin.sym} 980 60 0 0 {name=l27 lab=2*(c3_b*2,c3*2)}
C {lab_pin.sym} 1680 0 0 1 {name=l28 lab=c4_b*4,c4*4}
C {lab_pin.sym} 1450 -180 0 1 {name=l29 lab=pb_b[0..7]}
C {lab_pin.sym} 2050 -300 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 2050 -180 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2050 120 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 2250 120 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 2020 -240 0 1 {name=w34 lab=sel[0..31]_s0}
C {lab_pin.sym} 1780 -60 0 0 {name=l35 lab=8*pa_b[0..3]}
C {lab_pin.sym} 1980 -180 0 0 {name=l36 lab=pb_b[0..7]*4}
C {lab_pin.sym} 2320 120 0 1 {name=l37 lab=pb_b[0..7]*4}
C {lab_pin.sym} 2570 -180 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2570 120 0 1 {name=l39 lab=vss}
C {lab_wire.sym} 2400 40 0 0 {name=w40 lab=s[0..31]}
C {lab_pin.sym} 2950 -60 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 3110 -60 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 2800 10 0 0 {name=l43 lab=t[0..31]}
C {lab_pin.sym} 2840 -60 0 0 {name=l44 lab=s[0..31]}
C {lab_wire.sym} 2680 40 0 0 {name=w45 lab=s[0..31]_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN_inv[0..4] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MP_inv[0..4] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -60 0 0 {name=MN_pa[0..3]_0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=MP_pa[0..3]_0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 1 {name=MN_pa[0..3]_1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 1 {name=MP_pa[0..3]_1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MN_pb[0..7]_0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP_pb[0..7]_0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MN_pb[0..7]_1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MP_pb[0..7]_1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 180 0 1 {name=MN_pb[0..7]_2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 1 {name=MP_pb[0..7]_2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MP_sel[0..31]_0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=MN_sel[0..31]_0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -180 0 0 {name=MP_sel[0..31]_1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 120 0 1 {name=MN_sel[0..31]_1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 120 0 0 {name=MN_selb[0..31] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -180 0 0 {name=MP_selb[0..31] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -60 0 0 {name=MN_tg[0..31] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3160 -60 2 0 {name=MP_tg[0..31] W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
