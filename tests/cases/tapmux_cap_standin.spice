* tap mux stand-in for the capacitance deck: c_vtap on vtap and c_tap on each tap, an ideal switch from each tap to vtap closed at its own code
.param c_vtap=40f
.param c_tap=1f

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
bs9 on9 vss v = abs(v(code) - 9) < 0.5
bs10 on10 vss v = abs(v(code) - 10) < 0.5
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
bs22 on22 vss v = abs(v(code) - 22) < 0.5
bs23 on23 vss v = abs(v(code) - 23) < 0.5
bs24 on24 vss v = abs(v(code) - 24) < 0.5
bs25 on25 vss v = abs(v(code) - 25) < 0.5
bs26 on26 vss v = abs(v(code) - 26) < 0.5
bs27 on27 vss v = abs(v(code) - 27) < 0.5
bs28 on28 vss v = abs(v(code) - 28) < 0.5
bs29 on29 vss v = abs(v(code) - 29) < 0.5
bs30 on30 vss v = abs(v(code) - 30) < 0.5
bs31 on31 vss v = abs(v(code) - 31) < 0.5
s0 t0 vtap on0 vss ideal
s1 t1 vtap on1 vss ideal
s2 t2 vtap on2 vss ideal
s3 t3 vtap on3 vss ideal
s4 t4 vtap on4 vss ideal
s5 t5 vtap on5 vss ideal
s6 t6 vtap on6 vss ideal
s7 t7 vtap on7 vss ideal
s8 t8 vtap on8 vss ideal
s9 t9 vtap on9 vss ideal
s10 t10 vtap on10 vss ideal
s11 t11 vtap on11 vss ideal
s12 t12 vtap on12 vss ideal
s13 t13 vtap on13 vss ideal
s14 t14 vtap on14 vss ideal
s15 t15 vtap on15 vss ideal
s16 t16 vtap on16 vss ideal
s17 t17 vtap on17 vss ideal
s18 t18 vtap on18 vss ideal
s19 t19 vtap on19 vss ideal
s20 t20 vtap on20 vss ideal
s21 t21 vtap on21 vss ideal
s22 t22 vtap on22 vss ideal
s23 t23 vtap on23 vss ideal
s24 t24 vtap on24 vss ideal
s25 t25 vtap on25 vss ideal
s26 t26 vtap on26 vss ideal
s27 t27 vtap on27 vss ideal
s28 t28 vtap on28 vss ideal
s29 t29 vtap on29 vss ideal
s30 t30 vtap on30 vss ideal
s31 t31 vtap on31 vss ideal
ct0 t0 vss {c_tap}
ct1 t1 vss {c_tap}
ct2 t2 vss {c_tap}
ct3 t3 vss {c_tap}
ct4 t4 vss {c_tap}
ct5 t5 vss {c_tap}
ct6 t6 vss {c_tap}
ct7 t7 vss {c_tap}
ct8 t8 vss {c_tap}
ct9 t9 vss {c_tap}
ct10 t10 vss {c_tap}
ct11 t11 vss {c_tap}
ct12 t12 vss {c_tap}
ct13 t13 vss {c_tap}
ct14 t14 vss {c_tap}
ct15 t15 vss {c_tap}
ct16 t16 vss {c_tap}
ct17 t17 vss {c_tap}
ct18 t18 vss {c_tap}
ct19 t19 vss {c_tap}
ct20 t20 vss {c_tap}
ct21 t21 vss {c_tap}
ct22 t22 vss {c_tap}
ct23 t23 vss {c_tap}
ct24 t24 vss {c_tap}
ct25 t25 vss {c_tap}
ct26 t26 vss {c_tap}
ct27 t27 vss {c_tap}
ct28 t28 vss {c_tap}
ct29 t29 vss {c_tap}
ct30 t30 vss {c_tap}
ct31 t31 vss {c_tap}
cvtap vtap vss {c_vtap}
.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e15
.ends
