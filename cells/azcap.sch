v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 pf, kt/c and tap settling} 140 -10 0 0 0.2 0.2 {}
T {met3 plate to substrate,
not in the mim model} 140 150 0 0 0.2 0.2 {}
N -200 -80 0 -80 {}
N 0 -80 0 -30 {}
N 0 30 0 60 {}
N 0 60 120 60 {}
N 120 60 280 60 {}
N 120 60 120 90 {}
N 120 150 120 200 {}
N 120 200 -200 200 {}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=top}
C {iopin.sym} 280 60 0 0 {name=p2 lab=bottom}
C {iopin.sym} -200 200 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {capa.sym} 120 120 0 0 {name=C_bottom m=1 value=38f device="ceramic capacitor" lvs_ignore=open}
