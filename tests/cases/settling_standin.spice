* ideal stand-ins for the settling bench: Cp's bottom plate charges toward the tap through a
* known time constant while phi2 is high, one for taps above vref and one for taps below
.param rise_tau=100n
.param fall_tau=70n
.param kick=0.2m
.param ratio=0.336958
.param clock_load=1e12
.param step=0.000505
.param bias_delay=0
.param bias_ok_level=1

* the analog top itself, around the stand-ins below
.include $ROOT/spice/veedaz_analog.spice

.subckt divider vrail vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
e0 t0 vss vrail vss {ratio + (0 - 16) * step}
e1 t1 vss vrail vss {ratio + (1 - 16) * step}
e2 t2 vss vrail vss {ratio + (2 - 16) * step}
e3 t3 vss vrail vss {ratio + (3 - 16) * step}
e4 t4 vss vrail vss {ratio + (4 - 16) * step}
e5 t5 vss vrail vss {ratio + (5 - 16) * step}
e6 t6 vss vrail vss {ratio + (6 - 16) * step}
e7 t7 vss vrail vss {ratio + (7 - 16) * step}
e8 t8 vss vrail vss {ratio + (8 - 16) * step}
e9 t9 vss vrail vss {ratio + (9 - 16) * step}
e10 t10 vss vrail vss {ratio + (10 - 16) * step}
e11 t11 vss vrail vss {ratio + (11 - 16) * step}
e12 t12 vss vrail vss {ratio + (12 - 16) * step}
e13 t13 vss vrail vss {ratio + (13 - 16) * step}
e14 t14 vss vrail vss {ratio + (14 - 16) * step}
e15 t15 vss vrail vss {ratio + (15 - 16) * step}
e16 t16 vss vrail vss {ratio + (16 - 16) * step}
e17 t17 vss vrail vss {ratio + (17 - 16) * step}
e18 t18 vss vrail vss {ratio + (18 - 16) * step}
e19 t19 vss vrail vss {ratio + (19 - 16) * step}
e20 t20 vss vrail vss {ratio + (20 - 16) * step}
e21 t21 vss vrail vss {ratio + (21 - 16) * step}
e22 t22 vss vrail vss {ratio + (22 - 16) * step}
e23 t23 vss vrail vss {ratio + (23 - 16) * step}
e24 t24 vss vrail vss {ratio + (24 - 16) * step}
e25 t25 vss vrail vss {ratio + (25 - 16) * step}
e26 t26 vss vrail vss {ratio + (26 - 16) * step}
e27 t27 vss vrail vss {ratio + (27 - 16) * step}
e28 t28 vss vrail vss {ratio + (28 - 16) * step}
e29 t29 vss vrail vss {ratio + (29 - 16) * step}
e30 t30 vss vrail vss {ratio + (30 - 16) * step}
e31 t31 vss vrail vss {ratio + (31 - 16) * step}
.ends

* code 16, as the bench sets it, through 100 kOhm
.subckt tapmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ c0 c1 c2 c3 c4 vtap vdd vss
etap tap vss t16 vss 1
rtap tap vtap 100k
.ends

* ibias as a level that follows bias_ok
.subckt bias vdd vss ibias bias_ok
bok bias_ok vss v = bias_ok_level * v(vdd) * min(max((time - bias_delay) / 10n, 0), 1)
rib ibias bias_ok 1meg
.ends

* phi2 while clk is low, phi1 from about 7 ns after clk rises until it falls
* Each output leaves through 1 kOhm, because the top's wire loads would take
* an unbounded current from a stepped source.
.subckt phasegen vdd vss clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc
rclock clk vss {clock_load}
eearly early vss clk vss 1
rlate early late 10k
clate late vss 1p
bphi2 phi2_i vss v = v(clk) < v(vdd) / 2 ? v(vdd) : 0
bphi1 phi1_i vss v = v(clk) > v(vdd) / 2 && v(late) > v(vdd) / 2 ? v(vdd) : 0
bphi1b phi1_b_i vss v = v(vdd) - v(phi1_i)
bphi2b phi2_b_i vss v = v(vdd) - v(phi2_i)
rphi1 phi1_i phi1 1k
rphi1b phi1_b_i phi1_b 1k
rphi1e phi1_i phi1e 1k
rphi1eb phi1_b_i phi1e_b 1k
rphi2 phi2_i phi2 1k
rphi2b phi2_b_i phi2_b 1k
rpr phi1_i pr 1k
rprb phi1_b_i pr_b 1k
rlc clk lc 1k
.ends

* plate current from vss, so that neither the tap nor vref is loaded by it
* The tap is pulled down by kick while phi2 is high, and by 20 times as much until the bias is
* up, but not at the operating point, where the real comparator draws no current from vtap.
.subckt comparator vdd vss ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec
bkick vtap vss i = time > 1n && v(phi2) > v(vdd) / 2 ? kick / 100k * (v(ibias) > 0.5 ? 1 : 20) : 0
cp bp vss 1p
bplate vss bp i = v(phi2) > v(vdd) / 2 ? 1p * (v(vtap) - v(bp)) / (v(vtap) > v(vref) ? rise_tau : fall_tau)
+ : v(phi1) > v(vdd) / 2 ? 1p * (v(vref) - v(bp)) / 1n : 0
rhold bp vss 1e15
vdec dec vss 0
.ends
