* tap mux stand-in: a resistor from each of taps 0, 16 and 31 to vtap
.param r_low=20k
.param r_middle=10k
.param r_high=5k

.subckt tapmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ c0 c1 c2 c3 c4 vtap vdd vss
rlow t0 vtap {r_low}
rmiddle t16 vtap {r_middle}
rhigh t31 vtap {r_high}
.ends
