v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt sets the output near 0.8 v at ss_cold} 300 -330 0 0 0.2 0.2 {}
T {small gate, so the tap settles behind cp} -520 130 0 0 0.2 0.2 {}
T {small, outputs sit near 1 v} -200 100 0 0 0.2 0.2 {}
T {1 ua from the bias cell} -420 450 0 0 0.2 0.2 {}
T {8 ua, long for output resistance} 20 450 0 0 0.2 0.2 {}
T {1.5 meg, light against the output resistance} 440 -190 0 0 0.2 0.2 {}
T {bypass for the cmfb pole, tau near 60 ns
so the outputs rest at the latch edge} 600 180 0 0 0.2 0.2 {}
T {with the route to the latch} 940 -60 0 0 0.2 0.2 {}
T {tied to cmfb outside, so the loop opens in test} 760 -30 0 0 0.2 0.2 {}
N -640 -360 -280 -360 {lab=vdd}
N -280 -360 280 -360 {lab=vdd}
N -280 -360 -280 -310 {lab=vdd}
N 280 -360 280 -310 {lab=vdd}
N -240 -280 0 -280 {lab=cmfb}
N 0 -280 240 -280 {lab=cmfb}
N -320 -280 -280 -280 {lab=vdd}
N 280 -280 320 -280 {lab=vdd}
N -280 -250 -280 -160 {lab=outm}
N -280 -160 -280 80 {lab=outm}
N -280 80 -280 170 {lab=outm}
N 280 -250 280 -160 {lab=outp}
N 280 -160 280 -80 {lab=outp}
N 280 -80 280 170 {lab=outp}
N -280 200 -240 200 {lab=vss}
N 240 200 280 200 {lab=vss}
N -640 200 -520 200 {lab=inp}
N -520 200 -320 200 {lab=inp}
N -520 200 -520 230 {lab=inp}
N 320 200 360 200 {lab=inm}
N 360 200 400 200 {lab=inm}
N 360 200 360 230 {lab=inm}
N -280 230 -280 290 {lab=tail}
N -280 290 -140 290 {lab=tail}
N -140 290 0 290 {lab=tail}
N 0 290 140 290 {lab=tail}
N 140 290 280 290 {lab=tail}
N 280 230 280 290 {lab=tail}
N 0 290 0 370 {lab=tail}
N -200 400 -120 400 {lab=ibias}
N -120 400 -40 400 {lab=ibias}
N -240 340 -240 370 {lab=ibias}
N -240 340 -120 340 {lab=ibias}
N -120 340 -120 400 {lab=ibias}
N -640 340 -240 340 {lab=ibias}
N -640 500 -240 500 {lab=vss}
N -240 500 0 500 {lab=vss}
N 0 500 140 500 {lab=vss}
N -240 430 -240 500 {lab=vss}
N 0 430 0 500 {lab=vss}
N -280 400 -240 400 {lab=vss}
N 0 400 40 400 {lab=vss}
N 140 290 140 370 {lab=tail}
N 140 430 140 500 {lab=vss}
N -100 -80 -100 -30 {lab=outp}
N -100 -80 120 -80 {lab=outp}
N 120 -80 280 -80 {lab=outp}
N 120 -80 120 -30 {lab=outp}
N -100 30 -100 80 {lab=outm}
N -100 80 120 80 {lab=outm}
N 120 30 120 80 {lab=outm}
N -280 80 -100 80 {lab=outm}
N -180 0 -140 0 {lab=pr}
N 160 0 200 0 {lab=pr_b}
N -100 0 -60 0 {lab=vss}
N 80 0 120 0 {lab=vdd}
N 280 -160 480 -160 {lab=outp}
N 480 -160 740 -160 {lab=outp}
N 740 -160 920 -160 {lab=outp}
N 920 -160 1080 -160 {lab=outp}
N 480 -160 480 -110 {lab=outp}
N 740 -160 740 -110 {lab=outp}
N 480 -50 480 0 {lab=cmsense}
N 480 0 480 50 {lab=cmsense}
N 740 -50 740 0 {lab=cmsense}
N 740 0 740 50 {lab=cmsense}
N 480 0 740 0 {lab=cmsense}
N 740 0 920 0 {lab=cmsense}
N 920 0 1080 0 {lab=cmsense}
N 440 160 480 160 {lab=outm}
N 480 160 740 160 {lab=outm}
N 740 160 920 160 {lab=outm}
N 920 160 1080 160 {lab=outm}
N 480 110 480 160 {lab=outm}
N 740 110 740 160 {lab=outm}
N 420 -80 460 -80 {lab=vss}
N 420 80 460 80 {lab=vss}
N 920 -160 920 -130 {lab=outp}
N 920 0 920 30 {lab=cmsense}
N 920 160 920 190 {lab=outm}
N 1220 -60 1180 -60 {lab=outp}
N 1260 -90 1260 -120 {lab=outp}
N 1260 -30 1260 0 {lab=outm}
N 1260 -60 1300 -60 {lab=vss}
N 1220 100 1180 100 {lab=outm}
N 1260 70 1260 40 {lab=outm}
N 1260 130 1260 160 {lab=outp}
N 1260 100 1300 100 {lab=vss}
C {iopin.sym} -640 -360 0 1 {name=p1 lab=vdd}
C {iopin.sym} -640 500 0 1 {name=p2 lab=vss}
C {ipin.sym} -640 340 0 0 {name=p3 lab=ibias}
C {ipin.sym} -640 200 0 0 {name=p4 lab=inp}
C {ipin.sym} -640 240 0 0 {name=p5 lab=inm}
C {opin.sym} 1080 -160 0 0 {name=p6 lab=outp}
C {opin.sym} 1080 160 0 0 {name=p7 lab=outm}
C {ipin.sym} -640 0 0 0 {name=p8 lab=pr}
C {ipin.sym} -640 40 0 0 {name=p9 lab=pr_b}
C {opin.sym} 1080 0 0 0 {name=p10 lab=cmsense}
C {ipin.sym} -640 -280 0 0 {name=p11 lab=cmfb}
C {sky130_fd_pr/nfet_01v8.sym} -220 400 0 1 {name=MN_diode W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 400 0 0 {name=MN_tail W=16 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 200 0 0 {name=MN_inp W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 1 {name=MN_inm W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -280 0 0 {name=MP_loadp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -260 -280 0 1 {name=MP_loadm W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -80 0 0 {name=R_cmp L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 80 2 1 {name=R_cmm L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -80 0 0 {name=C_cmp model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 80 2 1 {name=C_cmm model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 0 0 0 {name=MN_pr W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 0 2 0 {name=MP_pr W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {capa.sym} 920 -100 0 0 {name=C_outp m=1 value=9f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} 920 220 0 0 {name=C_outm m=1 value=9f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} -520 260 0 0 {name=C_inp m=1 value=4f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} 360 260 0 0 {name=C_inm m=1 value=4f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} 140 400 0 0 {name=C_tail m=1 value=3f device="ceramic capacitor" lvs_ignore=open}
C {capa.sym} 920 60 0 0 {name=C_cmsense m=1 value=3f device="ceramic capacitor" lvs_ignore=open}
C {lab_wire.sym} 0 -280 0 0 {name=l1 lab=cmfb}
C {lab_pin.sym} -320 -280 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 320 -280 0 1 {name=l3 lab=vdd}
C {lab_wire.sym} -280 -160 0 0 {name=l4 lab=outm}
C {lab_pin.sym} -240 200 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -520 290 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 400 200 0 1 {name=l8 lab=inm}
C {lab_pin.sym} 360 290 0 0 {name=l9 lab=vss}
C {lab_wire.sym} -140 290 0 0 {name=l10 lab=tail}
C {lab_pin.sym} -280 400 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 40 400 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l13 lab=pr}
C {lab_pin.sym} 200 0 0 1 {name=l14 lab=pr_b}
C {lab_pin.sym} -60 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 440 160 0 0 {name=l17 lab=outm}
C {lab_pin.sym} 420 -80 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 420 80 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 920 -70 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 920 90 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -60 0 0 {name=MN_clampp W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MN_clampm W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -60 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 1260 -120 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 1260 0 0 0 {name=l32 lab=outm}
C {lab_pin.sym} 1300 -60 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l34 lab=outm}
C {lab_pin.sym} 1260 40 0 0 {name=l35 lab=outm}
C {lab_pin.sym} 1260 160 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 1300 100 0 1 {name=l37 lab=vss}
T {output clamp, about 0.6 v each way, keeps
the input pair out of triode on a large step} 1140 -200 0 0 0.2 0.2 {}
