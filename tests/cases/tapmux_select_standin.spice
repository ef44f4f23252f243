* tap mux stand-in for the select deck: an ideal switch from each tap to vtap, closed at its own code
* taps 9, 10 and 22 close at code_a, code_b and code_c, which tests exchange, and vtap sits offset above the closed switch
.param code_a=9
.param code_b=10
.param code_c=22
.param offset=0

.subckt tapmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ c0 c1 c2 c3 c4 vtap vdd vss
bcode code vss v = (v(c0) > v(vdd) / 2) + 2 * (v(c1) > v(vdd) / 2) + 4 * (v(c2) > v(vdd) / 2)
+ + 8 * (v(c3) > v(vdd) / 2) + 16 * (v(c4) > v(vdd) / 2)
bs0 on0 vss v = abs(v(code) - 0) < 0.5
bs1 on1 vss v = abs(v(code) - 1) < 0.5
bs2 on2 vss v = abs(v(code) - 2) < 0.5
bs3 on3 vss v = abs(v(code) - 3) < 0.5
bs4 on4 vss v = abs(v(code) - 4) < 0.5
bs5 on5 vss v = abs(v(code) - 5) < 0.5
bs6 on6 vss v = abs(v(code) - 6) < 0.5
bs7 on7 vss v = abs(v(code) - 7) < 0.5
bs8 on8 vss v = abs(v(code) - 8) < 0.5
bs9 on9 vss v = abs(v(code) - {code_a}) < 0.5
bs10 on10 vss v = abs(v(code) - {code_b}) < 0.5
bs11 on11 vss v = abs(v(code) - 11) < 0.5
bs12 on12 vss v = abs(v(code) - 12) < 0.5
bs13 on13 vss v = abs(v(code) - 13) < 0.5
bs14 on14 vss v = abs(v(code) - 14) < 0.5
bs15 on15 vss v = abs(v(code) - 15) < 0.5
bs16 on16 vss v = abs(v(code) - 16) < 0.5
bs17 on17 vss v = abs(v(code) - 17) < 0.5
bs18 on18 vss v = abs(v(code) - 18) < 0.5
bs19 on19 vss v = abs(v(code) - 19) < 0.5
bs20 on20 vss v = abs(v(code) - 20) < 0.5
bs21 on21 vss v = abs(v(code) - 21) < 0.5
bs22 on22 vss v = abs(v(code) - {code_c}) < 0.5
bs23 on23 vss v = abs(v(code) - 23) < 0.5
bs24 on24 vss v = abs(v(code) - 24) < 0.5
bs25 on25 vss v = abs(v(code) - 25) < 0.5
bs26 on26 vss v = abs(v(code) - 26) < 0.5
bs27 on27 vss v = abs(v(code) - 27) < 0.5
bs28 on28 vss v = abs(v(code) - 28) < 0.5
bs29 on29 vss v = abs(v(code) - 29) < 0.5
bs30 on30 vss v = abs(v(code) - 30) < 0.5
bs31 on31 vss v = abs(v(code) - 31) < 0.5
s0 t0 common on0 vss ideal
s1 t1 common on1 vss ideal
s2 t2 common on2 vss ideal
s3 t3 common on3 vss ideal
s4 t4 common on4 vss ideal
s5 t5 common on5 vss ideal
s6 t6 common on6 vss ideal
s7 t7 common on7 vss ideal
s8 t8 common on8 vss ideal
s9 t9 common on9 vss ideal
s10 t10 common on10 vss ideal
s11 t11 common on11 vss ideal
s12 t12 common on12 vss ideal
s13 t13 common on13 vss ideal
s14 t14 common on14 vss ideal
s15 t15 common on15 vss ideal
s16 t16 common on16 vss ideal
s17 t17 common on17 vss ideal
s18 t18 common on18 vss ideal
s19 t19 common on19 vss ideal
s20 t20 common on20 vss ideal
s21 t21 common on21 vss ideal
s22 t22 common on22 vss ideal
s23 t23 common on23 vss ideal
s24 t24 common on24 vss ideal
s25 t25 common on25 vss ideal
s26 t26 common on26 vss ideal
s27 t27 common on27 vss ideal
s28 t28 common on28 vss ideal
s29 t29 common on29 vss ideal
s30 t30 common on30 vss ideal
s31 t31 common on31 vss ideal
voffset vtap common {offset}
.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e15
.ends
