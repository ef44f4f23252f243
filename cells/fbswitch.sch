v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outer gate, on the output} 340 -40 0 0 0.2 0.2 {}
T {inner gate, on the preamp input} 340 260 0 0 0.2 0.2 {}
T {each gate as the switch cell, 28k in series at ss_cold} -20 -200 0 0 0.2 0.2 {}
T {holds mid at vref in phi2, so the inner gate has
no drain-source voltage to leak with at 85 c} 640 220 0 0 0.2 0.2 {}
T {long, only sinks leakage} 800 160 0 0 0.2 0.2 {}
N -300 -80 20 -80 {lab=a}
N 20 -80 20 -30 {lab=a}
N 20 -80 280 -80 {lab=a}
N 280 -80 280 -30 {lab=a}
N 20 30 20 150 {lab=mid}
N 280 30 280 150 {lab=mid}
N 20 150 280 150 {lab=mid}
N 20 150 20 270 {lab=mid}
N 280 150 280 270 {lab=mid}
N 20 330 20 380 {lab=b}
N 280 330 280 380 {lab=b}
N 20 380 280 380 {lab=b}
N 280 380 500 380 {lab=b}
N 280 150 720 150 {lab=mid}
N 720 150 720 180 {lab=mid}
N 720 240 720 300 {lab=ref}
N 720 300 900 300 {lab=ref}
N 620 210 680 210 {lab=hold}
N 720 210 760 210 {lab=vss}
N -300 0 -20 0 {lab=en}
N -300 -160 400 -160 {lab=en_b}
N 400 -160 400 0 {lab=en_b}
N 320 0 400 0 {lab=en_b}
N 20 0 60 0 {lab=vss}
N 240 0 280 0 {lab=vdd}
N -80 0 -80 300 {lab=en}
N -80 300 -20 300 {lab=en}
N 400 0 400 300 {lab=en_b}
N 320 300 400 300 {lab=en_b}
N 20 300 60 300 {lab=vss}
N 240 300 280 300 {lab=vdd}
C {iopin.sym} -300 -80 0 1 {name=p1 lab=a}
C {iopin.sym} 500 380 0 0 {name=p2 lab=b}
C {ipin.sym} -300 0 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=en_b}
C {iopin.sym} -300 -240 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 460 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN_out W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 2 0 {name=MP_out W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN_in W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 2 0 {name=MP_in W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 60 300 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 240 300 0 0 {name=l4 lab=vdd}
C {lab_wire.sym} 150 150 0 0 {name=l6 lab=mid}
C {iopin.sym} 900 300 0 0 {name=p7 lab=ref}
C {ipin.sym} 620 210 0 0 {name=p8 lab=hold}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 210 0 0 {name=MN_hold W=0.42 L=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 210 0 1 {name=l5 lab=vss}
