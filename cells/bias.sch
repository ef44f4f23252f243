v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit, small gate so pb moves fast} -100 -410 0 1 0.2 0.2 {}
T {unit} 240 -410 0 0 0.2 0.2 {}
T {unit, weak inversion} -90 152 0 1 0.2 0.2 {}
T {eight units} 230 152 0 0 0.2 0.2 {}
T {sets 0.25 ua
per unit} 210 300 0 1 0.2 0.2 {}
T {gates of mn1, mn2,
mn4, ms3} 100 250 0 0 0.2 0.2 {}
T {gates of seven
mirror units} 420 -150 0 0 0.2 0.2 {}
T {four units, 1 ua out} 580 -410 0 0 0.2 0.2 {}
T {unit} 800 -410 0 0 0.2 0.2 {}
T {same as mn2} 790 152 0 0 0.2 0.2 {}
T {same segment as r0,
37 against 31, so dd
rises at about 85 %} 770 300 0 1 0.2 0.2 {}
T {own diode, so the delay
swing stays off pb} 1100 -410 0 0 0.2 0.2 {}
T {0.2 unit} 1100 -200 0 0 0.2 0.2 {}
T {six more segments once
ok, dd falls below
about 75 %} 1120 240 0 0 0.2 0.2 {}
T {holds dd low while kicking} 1010 92 0 0 0.2 0.2 {}
T {steered, not switched,
so pq stays quiet} 1370 192 0 0 0.2 0.2 {}
T {mirrors pq} 1540 -280 0 0 0.2 0.2 {}
T {0.4 pf, about 3 us} 1670 72 0 0 0.2 0.2 {}
T {long, slow input} 1830 -88 0 0 0.2 0.2 {}
T {route to
the preamp} 2120 300 0 0 0.2 0.2 {}
T {weak pull-up, 50 na once biased} -380 -410 0 1 0.2 0.2 {}
T {two units, absorbs the pull-up} -300 352 0 0 0.2 0.2 {}
T {surplus} -790 352 0 1 0.2 0.2 {}
T {kick, twelve times the surplus,
fades as nb comes up} -570 352 0 0 0.2 0.2 {}
T {start-up} -760 440 0 0 0.3 0.3 {}
T {beta multiplier} -20 440 0 0 0.3 0.3 {}
T {output mirror} 480 440 0 0 0.3 0.3 {}
T {current detector} 820 440 0 0 0.3 0.3 {}
T {rising-edge delay} 1420 440 0 0 0.3 0.3 {}
N -80 -360 -120 -360 {}
N 220 -360 260 -360 {}
N -80 120 -120 120 {}
N 220 120 260 120 {}
N -80 -390 -80 -440 {}
N 220 -390 220 -440 {}
N -40 -360 80 -360 {}
N 80 -360 180 -360 {}
N 80 -360 80 -290 {}
N 80 -290 220 -290 {}
N 220 -330 220 -290 {}
N 220 -290 220 90 {}
N -80 -330 -80 40 {}
N -80 40 -80 90 {}
N -40 120 80 120 {}
N 80 120 180 120 {}
N 80 120 80 40 {}
N 80 40 -80 40 {}
N -80 150 -80 400 {}
N 220 150 220 180 {}
N 200 290 160 290 {}
N 220 260 220 240 {bus=true}
N 220 320 220 340 {bus=true}
N 80 120 80 190 {}
N 220 -290 400 -290 {}
N 400 -290 520 -290 {}
N 520 -290 740 -290 {}
N 400 -290 400 -210 {}
N 560 -360 600 -360 {}
N 560 -390 560 -440 {}
N 520 -360 520 -290 {}
N 560 -330 560 -310 {}
N 780 -360 820 -360 {}
N 780 120 820 120 {}
N 780 -390 780 -440 {}
N 740 -360 740 -290 {}
N 780 -330 780 -160 {}
N 780 -160 780 90 {}
N 780 150 780 180 {}
N 760 290 720 290 {}
N 780 260 780 240 {bus=true}
N 780 320 780 340 {bus=true}
N 1000 60 1040 60 {}
N 1000 30 1000 -160 {}
N 1000 90 1000 400 {}
N 870 -160 870 -90 {}
N 1200 -160 1240 -160 {}
N 1200 40 1240 40 {}
N 1200 -190 1200 -440 {}
N 1200 70 1200 400 {}
N 780 -160 870 -160 {}
N 870 -160 1000 -160 {}
N 1000 -160 1160 -160 {}
N 1160 -160 1160 -60 {}
N 1160 -60 1160 40 {}
N 1200 -130 1200 -60 {}
N 1200 -60 1200 10 {}
N 1520 -240 1560 -240 {}
N 1520 -120 1560 -120 {}
N 1520 40 1560 40 {}
N 1360 160 1400 160 {}
N 1520 -210 1520 -180 {}
N 1520 -180 1520 -150 {}
N 1520 -90 1520 -40 {}
N 1520 -40 1520 10 {}
N 1520 70 1520 400 {}
N 1480 -120 1480 -60 {}
N 1480 -60 1480 40 {}
N 1200 -60 1300 -60 {}
N 1300 -60 1480 -60 {}
N 1300 -60 1300 160 {}
N 1300 160 1320 160 {}
N 1360 130 1360 -180 {}
N 1360 -180 1520 -180 {}
N 1360 190 1360 400 {}
N 1520 -40 1620 -40 {}
N 1620 -40 1780 -40 {}
N 1620 -40 1620 40 {}
N 1660 10 1660 40 {}
N 1660 40 1660 70 {}
N 1660 70 1660 400 {}
N 1820 -120 1860 -120 {}
N 1820 40 1860 40 {}
N 2000 -120 2040 -120 {}
N 2000 40 2040 40 {}
N 1820 -150 1820 -440 {}
N 1820 70 1820 400 {}
N 1780 -120 1780 -40 {}
N 1780 -40 1780 40 {}
N 1820 -90 1820 -40 {}
N 1820 -40 1820 10 {}
N 2000 -150 2000 -440 {}
N 2000 70 2000 400 {}
N 1960 -120 1960 -40 {}
N 1960 -40 1960 40 {}
N 2000 -90 2000 -40 {}
N 2000 -40 2000 10 {}
N 1820 -40 1890 -40 {}
N 1890 -40 1960 -40 {}
N 1890 -40 1890 0 {}
N 2000 -40 2180 -40 {}
N 2100 200 2180 200 {}
N 2100 200 2100 230 {}
N -360 -360 -400 -360 {}
N -360 -240 -400 -240 {}
N -360 320 -400 320 {}
N -360 -390 -360 -440 {}
N -360 -330 -360 -270 {}
N -360 -210 -360 260 {}
N -360 260 -360 290 {}
N -360 350 -360 400 {}
N -320 -360 -320 -240 {}
N -320 -240 -320 40 {}
N -320 40 -320 320 {}
N -320 40 -80 40 {}
N -780 320 -820 320 {}
N -580 320 -540 320 {}
N -740 320 -680 320 {}
N -680 320 -620 320 {}
N -780 290 -780 260 {}
N -780 260 -680 260 {}
N -680 260 -360 260 {}
N -680 260 -680 320 {}
N -780 350 -780 400 {}
N -580 350 -580 400 {}
N -580 290 -540 290 {}
N -780 260 -900 260 {}
N -900 260 -900 290 {}
N -960 -440 -360 -440 {}
N -360 -440 -80 -440 {}
N -80 -440 220 -440 {}
N 220 -440 560 -440 {}
N 560 -440 780 -440 {}
N 780 -440 1000 -440 {}
N 1000 -440 1080 -440 {}
N 1080 -440 1200 -440 {}
N 1200 -440 1520 -440 {}
N 1520 -440 1820 -440 {}
N 1820 -440 2000 -440 {}
N -960 400 -900 400 {}
N -900 400 -780 400 {}
N -780 400 -580 400 {}
N -580 400 -360 400 {}
N -360 400 -80 400 {}
N -80 400 80 400 {}
N 80 400 400 400 {}
N 400 400 870 400 {}
N 870 400 1000 400 {}
N 1000 400 1100 400 {}
N 1100 400 1200 400 {}
N 1200 400 1360 400 {}
N 1360 400 1520 400 {}
N 1520 400 1660 400 {}
N 1660 400 1820 400 {}
N 1820 400 2000 400 {}
N 2000 400 2100 400 {}
N 1080 -390 1080 -440 {}
N 1080 -360 1120 -360 {}
N 1080 -330 1080 -300 {}
N 1080 -300 1080 -270 {}
N 1080 -300 1040 -300 {}
N 1040 -300 1040 -360 {}
N 1080 -240 1120 -240 {}
N 1520 -270 1520 -440 {}
N 1100 290 1140 290 {}
N 1100 320 1100 400 {}
C {iopin.sym} -960 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -960 400 0 1 {name=p2 lab=vss}
C {opin.sym} 2180 200 0 0 {name=p3 lab=ibias}
C {opin.sym} 2180 -40 0 0 {name=p4 lab=bias_ok}
C {lab_pin.sym} -120 -360 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 260 -360 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -120 120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 120 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 220 180 0 1 {name=l9 lab=nr0}
C {lab_pin.sym} 160 290 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 220 240 0 1 {name=l11 lab=nr[0..30]}
C {lab_pin.sym} 220 340 0 1 {name=l12 lab=nr[1..30],vss}
C {lab_pin.sym} 600 -360 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 560 -310 0 1 {name=l14 lab=ibias}
C {lab_pin.sym} 820 -360 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 820 120 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 740 120 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 780 180 0 1 {name=l18 lab=nd0}
C {lab_pin.sym} 720 290 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 780 240 0 1 {name=l20 lab=nd[0..42]}
C {lab_pin.sym} 780 340 0 1 {name=l21 lab=nd[1..42],vss}
C {lab_pin.sym} 1040 60 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 960 60 0 0 {name=l26 lab=sx}
C {lab_pin.sym} 1240 -160 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1240 40 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1560 -240 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1560 -120 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1560 40 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1400 160 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1860 -120 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1860 40 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2040 -120 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2040 40 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1890 0 0 1 {name=l39 lab=okb}
C {lab_pin.sym} 2100 200 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} -400 -360 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -400 -240 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} -400 320 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -820 320 0 0 {name=l44 lab=vss}
C {lab_pin.sym} -540 320 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -540 290 0 1 {name=l46 lab=pb}
C {lab_wire.sym} 300 -290 0 0 {name=w47 lab=pb}
C {lab_wire.sym} -200 40 0 0 {name=w48 lab=nb}
C {lab_wire.sym} -480 260 0 0 {name=w49 lab=sx}
C {lab_wire.sym} 820 -160 0 0 {name=w50 lab=dd}
C {lab_wire.sym} 1260 -60 0 0 {name=w51 lab=dn}
C {lab_wire.sym} 1450 -180 0 0 {name=w52 lab=qh}
C {lab_wire.sym} 1580 -40 0 0 {name=w53 lab=dq}
C {lab_pin.sym} -360 -300 0 0 {name=w54 lab=sy}
C {sky130_fd_pr/pfet_01v8.sym} -60 -360 0 1 {name=mp1 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -360 0 0 {name=mp2 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -60 120 0 1 {name=mn1 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=mn2 W=40 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 290 0 0 {name=r[0..30] L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 540 -360 0 0 {name=mp3a,mp3b,mp3c,mp3d W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -340 -360 0 1 {name=ms1 W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -340 -240 0 1 {name=ms2 W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -340 320 0 1 {name=ms3 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -760 320 0 1 {name=ms4 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 320 0 0 {name=ms5 W=1.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 60 0 0 {name=ms6 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -360 0 0 {name=mp4 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=mn4 W=40 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 290 0 0 {name=rd[0..42] L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -160 0 0 {name=mp7 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 40 0 0 {name=mn7 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -240 0 0 {name=mp8 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -120 0 0 {name=mp10 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 160 0 0 {name=mn10 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=mn11 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 40 0 0 {name=mc11 W=6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -120 0 0 {name=mp12 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 40 0 0 {name=mn12 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -120 0 0 {name=mp13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 40 0 0 {name=mn13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -360 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 -240 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1040 -240 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 1080 -210 0 1 {name=l60 lab=vss}
C {lab_wire.sym} 1060 -300 0 0 {name=w61 lab=pq}
C {lab_pin.sym} 1480 -240 0 0 {name=l62 lab=pq}
C {lab_pin.sym} 1100 260 0 1 {name=l63 lab=nd37}
C {lab_pin.sym} 1060 290 0 0 {name=l64 lab=okb}
C {lab_pin.sym} 1140 290 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -360 0 0 {name=mp5 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -240 0 0 {name=mn5 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 290 0 0 {name=mn6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
