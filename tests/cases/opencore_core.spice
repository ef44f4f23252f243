* small core for the gate-cutting tests
.subckt comparator vdd vss tap ref outp outm
X1 outm inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1
X2 outp inm tail vss sky130_fd_pr__nfet_01v8_lvt
+ w=2.5 l=1
X3 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
X4 outp cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
X5 outm cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
X6 cm outp vss sky130_fd_pr__res_high_po_0p35 l=1500
X7 cm outm vss sky130_fd_pr__res_high_po_0p35 l=1500
X8 inp tap vss sky130_fd_pr__res_high_po_0p35 l=10
X9 inm ref vss sky130_fd_pr__res_high_po_0p35 l=10
Cw0 cm vss 3e-15
.ends comparator
.subckt comparator vdd vss inp inm outp outm
X1 outm inp tail vss sky130_fd_pr__nfet_01v8 w=9 l=9
.ends comparator
