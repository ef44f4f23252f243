* divider with one strip a segment and a parallel pair at the top, for the string walk
.subckt divider vrail vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31
XRB0 vss b1 vss sky130_fd_pr__res_high_po_0p69 L=69.2 mult=1 m=1
XRB1 b1 t0 vss sky130_fd_pr__res_high_po_0p69 L=69.2 mult=1 m=1
XRS0 t0 t1 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS1 t1 t2 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS2 t2 t3 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS3 t3 t4 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS4 t4 t5 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS5 t5 t6 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS6 t6 t7 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS7 t7 t8 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS8 t8 t9 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS9 t9 t10 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS10 t10 t11 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS11 t11 t12 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS12 t12 t13 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS13 t13 t14 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS14 t14 t15 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS15 t15 t16 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS16 t16 t17 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS17 t17 t18 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS18 t18 t19 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS19 t19 t20 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS20 t20 t21 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS21 t21 t22 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS22 t22 t23 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS23 t23 t24 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS24 t24 t25 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS25 t25 t26 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS26 t26 t27 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS27 t27 t28 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS28 t28 t29 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS29 t29 t30 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRS30 t30 t31 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1
XRT0a t31 u1 vss sky130_fd_pr__res_high_po_0p69 L=69.2 mult=1 m=1
XRT0b t31 u1 vss sky130_fd_pr__res_high_po_0p69 L=69.2 mult=1 m=1
XRT1 u1 vrail vss sky130_fd_pr__res_high_po_0p69 L=69.2 mult=1 m=1
.ends
