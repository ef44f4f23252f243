v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {twice the bottom string} 420 -210 0 0 0.2 0.2 {}
T {one 2.85 um strip a step puts two heads
on each tap, half as many as a pair of
1.41 um strips, and moves against the
units by under 2 % over the corners} 160 -30 0 0 0.2 0.2 {}
T {puts the trip between
t15 and t16} 160 250 0 0 0.2 0.2 {}
T {unit, same geometry
as the top string} 420 510 0 0 0.2 0.2 {}
T {top string} 190 -210 0 1 0.3 0.3 {}
T {trim segments} -120 -10 0 1 0.3 0.3 {}
T {centring segments} -120 250 0 1 0.3 0.3 {}
T {bottom string} 190 470 0 1 0.3 0.3 {}
N 280 -200 260 -200 {}
N 300 -230 300 -260 {bus=true}
N 300 -170 300 -140 {bus=true}
N -60 -80 0 -80 {bus=true}
N -60 80 0 80 {bus=true}
N -20 0 -40 0 {}
N 0 -30 0 -80 {bus=true}
N 0 30 0 80 {bus=true}
N -60 140 0 140 {}
N 0 260 100 260 {}
N 0 380 100 380 {}
N -20 200 -40 200 {}
N -20 320 -40 320 {}
N 0 140 0 170 {}
N 0 230 0 260 {}
N 0 260 0 290 {}
N 0 350 0 380 {}
N 300 490 300 460 {bus=true}
N 300 550 300 580 {bus=true}
N 280 520 -300 520 {}
C {iopin.sym} -300 -260 0 1 {name=p1 lab=vrail}
C {iopin.sym} -300 520 0 1 {name=p2 lab=vss}
C {opin.sym} 1080 0 0 0 {name=p3 lab=t[0..31]}
C {lab_pin.sym} 260 -200 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 300 -260 0 1 {name=l5 lab=u[1..15],vrail}
C {lab_pin.sym} 300 -140 0 1 {name=l6 lab=t31,u[1..15]}
C {lab_pin.sym} -60 -80 0 0 {name=l7 lab=t[1..31]}
C {lab_pin.sym} -60 80 0 0 {name=l8 lab=t[0..30]}
C {lab_pin.sym} -40 0 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -60 140 0 0 {name=l13 lab=t0}
C {lab_pin.sym} -40 200 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -40 320 0 0 {name=l15 lab=vss}
C {lab_wire.sym} 100 260 0 0 {name=w22 lab=b9}
C {lab_wire.sym} 100 380 0 0 {name=w23 lab=b8}
C {lab_pin.sym} 300 460 0 1 {name=l24 lab=b[1..8]}
C {lab_pin.sym} 300 580 0 1 {name=l25 lab=vss,b[1..7]}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 520 0 0 {name=RB[0..7] L=69.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 320 0 0 {name=RC0 L=2.47 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 200 0 0 {name=RC1 L=2.47 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=RS[0..30] L=2.41 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -200 0 0 {name=RT[0..15] L=69.2 model=res_high_po_0p69 spiceprefix=X mult=1}
