v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {small input load} 40 -110 0 0 0.2 0.2 {}
T {small input load} 30 92 0 0 0.2 0.2 {}
T {edges under 0.5 ns into 50f} 440 -110 0 0 0.2 0.2 {}
T {edges under 0.5 ns into 50f} 430 92 0 0 0.2 0.2 {}
T {wire estimate} 220 40 0 0 0.2 0.2 {}
N 20 -60 60 -60 {}
N 20 60 60 60 {}
N 20 -90 20 -160 {}
N 20 90 20 160 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 420 -60 460 -60 {}
N 420 60 460 60 {}
N 420 -90 420 -160 {}
N 420 90 420 160 {}
N 380 -60 380 0 {}
N 380 0 380 60 {}
N 420 -30 420 0 {}
N 420 0 420 30 {}
N -200 -160 20 -160 {}
N 20 -160 420 -160 {}
N -200 160 20 160 {}
N 20 160 200 160 {}
N 200 160 420 160 {}
N -200 0 -20 0 {}
N 20 0 200 0 {}
N 200 0 380 0 {}
N 420 0 600 0 {}
N 200 0 200 50 {}
N 200 110 200 160 {}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=in}
C {opin.sym} 600 0 0 0 {name=p4 lab=out}
C {lab_pin.sym} 60 -60 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 60 60 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 460 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 460 60 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 110 0 0 0 {name=w9 lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=mp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=mn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=mp2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=mn2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 200 80 0 0 {name=cmid m=1 value=1f device="ceramic capacitor" lvs_ignore=open}
