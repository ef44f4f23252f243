v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {carries the low end of the range} -20 120 0 0 0.2 0.2 {}
T {ron 14k at 0.95 v, ss cold} 200 120 0 0 0.2 0.2 {}
N -300 -80 20 -80 {lab=a}
N 20 -80 20 -30 {lab=a}
N 20 -80 280 -80 {lab=a}
N 280 -80 280 -30 {lab=a}
N 20 30 20 80 {lab=b}
N 280 30 280 80 {lab=b}
N 20 80 280 80 {lab=b}
N 280 80 500 80 {lab=b}
N -300 0 -20 0 {lab=en}
N -300 -160 400 -160 {lab=en_b}
N 400 -160 400 0 {lab=en_b}
N 320 0 400 0 {lab=en_b}
N 20 0 60 0 {lab=vss}
N 240 0 280 0 {lab=vdd}
C {iopin.sym} -300 -80 0 1 {name=p1 lab=a}
C {iopin.sym} 500 80 0 0 {name=p2 lab=b}
C {ipin.sym} -300 0 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=en_b}
C {iopin.sym} -300 -240 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 160 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 2 0 {name=MP W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l2 lab=vdd}
