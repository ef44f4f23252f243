v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {twice the bottom string} 420 -210 0 0 0.2 0.2 {}
T {0.69 um strips track
the units over corners} 720 -10 0 0 0.2 0.2 {}
T {puts the trip between
t15 and t16} 720 310 0 0 0.2 0.2 {}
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
N 0 -80 200 -80 {bus=true}
N 200 -80 400 -80 {bus=true}
N 400 -80 600 -80 {bus=true}
N -60 80 0 80 {bus=true}
N 0 80 200 80 {bus=true}
N 200 80 400 80 {bus=true}
N 400 80 600 80 {bus=true}
N -20 0 -40 0 {}
N 0 -30 0 -80 {bus=true}
N 0 30 0 80 {bus=true}
N 180 0 160 0 {}
N 200 -30 200 -80 {bus=true}
N 200 30 200 80 {bus=true}
N 380 0 360 0 {}
N 400 -30 400 -80 {bus=true}
N 400 30 400 80 {bus=true}
N 580 0 560 0 {}
N 600 -30 600 -80 {bus=true}
N 600 30 600 80 {bus=true}
N -60 140 0 140 {}
N 0 140 200 140 {}
N 200 140 400 140 {}
N 400 140 600 140 {}
N 0 260 200 260 {}
N 200 260 400 260 {}
N 400 260 600 260 {}
N 0 380 200 380 {}
N 200 380 400 380 {}
N 400 380 600 380 {}
N -20 200 -40 200 {}
N -20 320 -40 320 {}
N 0 140 0 170 {}
N 0 230 0 260 {}
N 0 260 0 290 {}
N 0 350 0 380 {}
N 180 200 160 200 {}
N 180 320 160 320 {}
N 200 140 200 170 {}
N 200 230 200 260 {}
N 200 260 200 290 {}
N 200 350 200 380 {}
N 380 200 360 200 {}
N 380 320 360 320 {}
N 400 140 400 170 {}
N 400 230 400 260 {}
N 400 260 400 290 {}
N 400 350 400 380 {}
N 580 200 560 200 {}
N 580 320 560 320 {}
N 600 140 600 170 {}
N 600 230 600 260 {}
N 600 260 600 290 {}
N 600 350 600 380 {}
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
C {lab_pin.sym} 160 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -60 140 0 0 {name=l13 lab=t0}
C {lab_pin.sym} -40 200 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -40 320 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 160 200 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 160 320 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 360 200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 360 320 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 560 200 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 560 320 0 0 {name=l21 lab=vss}
C {lab_wire.sym} 100 260 0 0 {name=w22 lab=b9}
C {lab_wire.sym} 100 380 0 0 {name=w23 lab=b8}
C {lab_pin.sym} 300 460 0 1 {name=l24 lab=b[1..8]}
C {lab_pin.sym} 300 580 0 1 {name=l25 lab=vss,b[1..7]}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 520 0 0 {name=RB[0..7] L=69.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 320 0 0 {name=RC0a L=2.49 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 200 0 0 {name=RC1a L=2.49 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 320 0 0 {name=RC0b L=2.49 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 200 0 0 {name=RC1b L=2.49 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 320 0 0 {name=RC0c L=2.49 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 200 0 0 {name=RC1c L=2.49 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 320 0 0 {name=RC0d L=2.49 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 200 0 0 {name=RC1d L=2.49 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=RS[0..30]a L=2.43 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=RS[0..30]b L=2.43 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=RS[0..30]c L=2.43 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=RS[0..30]d L=2.43 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -200 0 0 {name=RT[0..15] L=69.2 model=res_high_po_0p69 spiceprefix=X mult=1}
