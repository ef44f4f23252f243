v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail switch} 30 190 0 0 0.2 0.2 {}
T {8 mv offset sigma in mismatch runs} -560 -20 0 0 0.2 0.2 {}
T {also runs to the buffer} 1620 -70 0 0 0.2 0.2 {}
T {precharge while lc is low} -720 -100 0 0 0.2 0.2 {}
T {buffers load both sides alike} 760 -130 0 0 0.2 0.2 {}
N -200 -380 -200 -280 {lab=outp}
N -200 -280 -200 -220 {lab=outp}
N 200 -380 200 -320 {lab=outm}
N 200 -320 200 -220 {lab=outm}
N -240 -350 -240 -320 {lab=outm}
N -240 -320 -240 -300 {lab=outm}
N -240 -300 -240 -250 {lab=outm}
N 240 -350 240 -300 {lab=outp}
N 240 -300 240 -280 {lab=outp}
N 240 -280 240 -250 {lab=outp}
N -240 -320 200 -320 {lab=outm}
N -200 -280 240 -280 {lab=outp}
N -240 -480 -240 -410 {lab=vdd}
N 240 -480 240 -410 {lab=vdd}
N -280 -380 -240 -380 {lab=vdd}
N 240 -380 280 -380 {lab=vdd}
N -280 -220 -240 -220 {lab=vss}
N 240 -220 280 -220 {lab=vss}
N -240 -190 -240 -130 {lab=xm}
N -240 -130 -240 -70 {lab=xm}
N 240 -190 240 -130 {lab=xp}
N 240 -130 240 -70 {lab=xp}
N -240 -40 -200 -40 {lab=vss}
N 200 -40 240 -40 {lab=vss}
N -760 -40 -280 -40 {lab=inp}
N 280 -40 320 -40 {lab=inm}
N -240 -10 -240 60 {lab=tail}
N -240 60 -120 60 {lab=tail}
N -120 60 0 60 {lab=tail}
N 0 60 240 60 {lab=tail}
N 240 -10 240 60 {lab=tail}
N 0 60 0 120 {lab=tail}
N -760 150 -40 150 {lab=lc}
N 0 150 40 150 {lab=vss}
N -460 -350 -460 -300 {lab=outm}
N -460 -300 -420 -300 {lab=outm}
N -420 -300 -360 -300 {lab=outm}
N -360 -300 -240 -300 {lab=outm}
N 460 -350 460 -300 {lab=outp}
N 420 -300 460 -300 {lab=outp}
N 360 -300 420 -300 {lab=outp}
N 240 -300 360 -300 {lab=outp}
N -600 -130 -420 -130 {lab=xm}
N -420 -130 -300 -130 {lab=xm}
N -300 -130 -240 -130 {lab=xm}
N 420 -130 600 -130 {lab=xp}
N 300 -130 420 -130 {lab=xp}
N 240 -130 300 -130 {lab=xp}
N -540 -380 -500 -380 {lab=lc}
N -460 -380 -420 -380 {lab=vdd}
N -680 -160 -640 -160 {lab=lc}
N -600 -160 -560 -160 {lab=vdd}
N 500 -380 540 -380 {lab=lc}
N 420 -380 460 -380 {lab=vdd}
N 640 -160 680 -160 {lab=lc}
N 560 -160 600 -160 {lab=vdd}
N 840 -380 880 -380 {lab=outm}
N 840 -380 840 -320 {lab=outm}
N 840 -320 840 -260 {lab=outm}
N 840 -260 880 -260 {lab=outm}
N 800 -320 840 -320 {lab=outm}
N 920 -350 920 -320 {lab=set}
N 920 -320 920 -290 {lab=set}
N 920 -380 950 -380 {lab=vdd}
N 920 -260 950 -260 {lab=vss}
N 840 0 880 0 {lab=outp}
N 840 0 840 60 {lab=outp}
N 840 60 840 120 {lab=outp}
N 840 120 880 120 {lab=outp}
N 800 60 840 60 {lab=outp}
N 920 30 920 60 {lab=reset}
N 920 60 920 90 {lab=reset}
N 920 0 950 0 {lab=vdd}
N 920 120 950 120 {lab=vss}
N 1260 -390 1260 -370 {lab=qbh}
N 1260 -370 1260 -350 {lab=qbh}
N 1260 -290 1260 -230 {lab=qb}
N 1140 -230 1140 -210 {lab=qb}
N 1140 -230 1260 -230 {lab=qb}
N 1260 -230 1380 -230 {lab=qb}
N 1380 -230 1380 -210 {lab=qb}
N 920 -320 1030 -320 {lab=set}
N 1030 -320 1100 -320 {lab=set}
N 1100 -320 1220 -320 {lab=set}
N 1100 -320 1100 -180 {lab=set}
N 1300 -420 1340 -420 {lab=q}
N 1420 -180 1460 -180 {lab=q}
N 1220 -420 1260 -420 {lab=vdd}
N 1260 -320 1300 -320 {lab=vdd}
N 1140 -180 1180 -180 {lab=vss}
N 1340 -180 1380 -180 {lab=vss}
N 1260 -10 1260 10 {lab=qh}
N 1260 10 1260 30 {lab=qh}
N 1260 90 1260 110 {lab=q}
N 1140 110 1140 170 {lab=q}
N 1140 110 1260 110 {lab=q}
N 1260 110 1320 110 {lab=q}
N 1320 110 1380 110 {lab=q}
N 1380 110 1380 170 {lab=q}
N 1380 110 1460 110 {lab=q}
N 920 60 1030 60 {lab=reset}
N 1030 60 1100 60 {lab=reset}
N 1100 60 1220 60 {lab=reset}
N 1100 60 1100 200 {lab=reset}
N 1220 -40 1260 -40 {lab=vdd}
N 1260 60 1300 60 {lab=vdd}
N 1140 200 1180 200 {lab=vss}
N 1340 200 1380 200 {lab=vss}
N 1380 -230 1460 -230 {lab=qb}
N 1460 -230 1540 -230 {lab=qb}
N 1540 -320 1540 -230 {lab=qb}
N 1540 -320 1620 -320 {lab=qb}
N 1540 -230 1540 -140 {lab=qb}
N 1540 -140 1540 -40 {lab=qb}
N 1540 -40 1540 200 {lab=qb}
N 1420 200 1540 200 {lab=qb}
N 1300 -40 1540 -40 {lab=qb}
N 1620 -380 1660 -380 {lab=qb}
N 1620 -380 1620 -320 {lab=qb}
N 1620 -320 1620 -260 {lab=qb}
N 1620 -260 1660 -260 {lab=qb}
N 1700 -350 1700 -320 {lab=dec}
N 1700 -320 1700 -290 {lab=dec}
N 1700 -320 1840 -320 {lab=dec}
N 1700 -380 1730 -380 {lab=vdd}
N 1700 -260 1730 -260 {lab=vss}
N -760 -480 -600 -480 {lab=vdd}
N -600 -480 -460 -480 {lab=vdd}
N -460 -480 -240 -480 {lab=vdd}
N -240 -480 240 -480 {lab=vdd}
N 240 -480 460 -480 {lab=vdd}
N 460 -480 600 -480 {lab=vdd}
N 600 -480 920 -480 {lab=vdd}
N 920 -480 1260 -480 {lab=vdd}
N 1260 -480 1700 -480 {lab=vdd}
N -460 -480 -460 -410 {lab=vdd}
N -600 -480 -600 -190 {lab=vdd}
N 460 -480 460 -410 {lab=vdd}
N 600 -480 600 -190 {lab=vdd}
N 920 -480 920 -410 {lab=vdd}
N 1260 -480 1260 -450 {lab=vdd}
N 1700 -480 1700 -410 {lab=vdd}
N -760 280 0 280 {lab=vss}
N 0 280 920 280 {lab=vss}
N 920 280 1140 280 {lab=vss}
N 1140 280 1380 280 {lab=vss}
N 0 180 0 280 {lab=vss}
N 920 150 920 180 {lab=vss}
N 920 180 920 280 {lab=vss}
N 1140 230 1140 280 {lab=vss}
N 1380 230 1380 280 {lab=vss}
N 920 -230 920 -200 {lab=vss}
N 1140 -150 1140 -120 {lab=vss}
N 1380 -150 1380 -120 {lab=vss}
N 1700 -230 1700 -200 {lab=vss}
N 920 -60 920 -30 {lab=vdd}
N 1260 -100 1260 -70 {lab=vdd}
N 1030 -260 1030 -200 {lab=vss}
N 920 -200 1030 -200 {lab=vss}
N 1030 120 1030 180 {lab=vss}
N 920 180 1030 180 {lab=vss}
N 1540 -140 1600 -140 {lab=qb}
C {iopin.sym} -760 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -760 280 0 1 {name=p2 lab=vss}
C {ipin.sym} -760 -40 0 0 {name=p3 lab=inp}
C {ipin.sym} -760 0 0 0 {name=p4 lab=inm}
C {ipin.sym} -760 150 0 0 {name=p5 lab=lc}
C {opin.sym} 1840 -320 0 0 {name=p6 lab=dec}
C {sky130_fd_pr/nfet_01v8.sym} -20 150 0 0 {name=mt W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -260 -40 0 0 {name=m1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -40 0 1 {name=m2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 -220 0 1 {name=m3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 -220 0 0 {name=m4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -220 -380 0 1 {name=m5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 -380 0 0 {name=m6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -480 -380 0 0 {name=m7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -380 0 1 {name=m8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -620 -160 0 0 {name=m9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -160 0 1 {name=m10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=m11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=m12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=m13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=m14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -420 0 1 {name=m15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -320 0 0 {name=m16 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -180 0 0 {name=m17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 1 {name=m18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -40 0 1 {name=m19 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 60 0 0 {name=m20 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=m21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 1 {name=m22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -380 0 0 {name=m23 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -260 0 0 {name=m24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 -270 0 0 {name=cw1 m=1 value=2f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} -360 -270 0 0 {name=cw2 m=1 value=2f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} 420 -100 0 0 {name=cw3 m=1 value=1f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} -420 -100 0 0 {name=cw4 m=1 value=1f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} 1030 -290 0 0 {name=cw5 m=1 value=1f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} 1030 90 0 0 {name=cw6 m=1 value=1f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} 1460 140 0 0 {name=cw7 m=1 value=1f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} 1600 -110 0 0 {name=cw8 m=1 value=2f device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -280 -380 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -380 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -280 -220 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 280 -220 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -200 -40 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 200 -40 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -40 0 1 {name=l7 lab=inm}
C {lab_wire.sym} -120 60 0 0 {name=l8 lab=tail}
C {lab_pin.sym} 40 150 0 1 {name=l9 lab=vss}
C {lab_wire.sym} -420 -300 0 0 {name=l10 lab=outm}
C {lab_wire.sym} 420 -300 0 0 {name=l11 lab=outp}
C {lab_wire.sym} -300 -130 0 0 {name=l12 lab=xm}
C {lab_wire.sym} 300 -130 0 0 {name=l13 lab=xp}
C {lab_pin.sym} -540 -380 0 0 {name=l14 lab=lc}
C {lab_pin.sym} -420 -380 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -680 -160 0 0 {name=l16 lab=lc}
C {lab_pin.sym} -560 -160 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 540 -380 0 1 {name=l18 lab=lc}
C {lab_pin.sym} 420 -380 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 680 -160 0 1 {name=l20 lab=lc}
C {lab_pin.sym} 560 -160 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 800 -320 0 0 {name=l22 lab=outm}
C {lab_pin.sym} 950 -380 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 950 -260 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 800 60 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 950 0 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 950 120 0 1 {name=l27 lab=vss}
C {lab_wire.sym} 1260 -370 0 0 {name=l28 lab=qbh}
C {lab_wire.sym} 1030 -320 0 0 {name=l29 lab=set}
C {lab_pin.sym} 1340 -420 0 1 {name=l30 lab=q}
C {lab_pin.sym} 1460 -180 0 1 {name=l31 lab=q}
C {lab_pin.sym} 1220 -420 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1300 -320 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -180 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1340 -180 0 0 {name=l35 lab=vss}
C {lab_wire.sym} 1260 10 0 0 {name=l36 lab=qh}
C {lab_wire.sym} 1320 110 0 0 {name=l37 lab=q}
C {lab_wire.sym} 1030 60 0 0 {name=l38 lab=reset}
C {lab_pin.sym} 1220 -40 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1300 60 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1180 200 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1340 200 0 0 {name=l42 lab=vss}
C {lab_wire.sym} 1460 -230 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 1730 -380 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1730 -260 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1140 -120 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1380 -120 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1700 -200 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 920 -60 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1260 -100 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -360 -240 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 360 -240 0 0 {name=l53 lab=vss}
C {lab_pin.sym} -420 -70 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 420 -70 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1460 170 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1600 -80 0 0 {name=l57 lab=vss}
