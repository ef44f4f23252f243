* ideal noise stand-ins: each noise source is a resistor across a capacitor, kT/C in a known band
.param gain=40
.param compare_c=1p
.param compare_ohm=159k
.param cp_c=2p
.param cm_c=3p
.param az_ohm=100k
.param latch_gain=20
.param latch_c=2f
.param latch_ohm=80meg
.param ratio=0.336958
.param step=0.000505
.param az_c=2p

* noiseless divider, with the rail source's resistor filtered below the band
.subckt divider vrail vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
crail vrail vss 1u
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

* code 16, as every noise configuration sets it
.subckt tapmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ c0 c1 c2 c3 c4 vtap vdd vss
etap vtap vss t16 vss 1
.ends

.subckt bias vdd vss ibias bias_ok
rok bias_ok vdd 1
rib ibias vss 1meg
.ends

* bottom plates follow the tap and the reference, each capacitor holds kT/C across its plates,
* and the outputs carry the gain from the tap and the compare noise of node nz
.subckt comparator vdd vss ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec
cref vref vss 1u
ebp bp vss vtap vss 1
ebm bm vss vref vss 1
rp gp bp {az_ohm}
cp gp bp {cp_c}
rm gm bm {az_ohm}
cm gm bm {cm_c}
rz nz vss {compare_ohm}
cz nz vss {compare_c}
bop op vss v = 0.9 + gain / 2 * (v(vtap) - v(vref) + v(nz))
bom om vss v = 0.9 - gain / 2 * (v(vtap) - v(vref) + v(nz))
vdec dec vss 0
.ends

* latch outputs carry the gain from the differential input and the noise of node nl,
* each through a noiseless resistor so that the deck's balancing inductor closes no loop of sources
.subckt comparator_latch vdd vss ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec
+ op om xlat_outp xlat_outm xlat_xm xlat_xp latch_inp latch_inm
rl nl vss {latch_ohm}
cl nl vss {latch_c}
boutp np vss v = 0.9 + latch_gain / 2 * (v(latch_inp) - v(latch_inm) + v(nl))
boutm nm vss v = 0.9 - latch_gain / 2 * (v(latch_inp) - v(latch_inm) + v(nl))
rp np xlat_xm 1k noisy=0
rm nm xlat_xp 1k noisy=0
routp xlat_outp vss 1meg noisy=0
routm xlat_outm vss 1meg noisy=0
vop op vss 0.9
vom om vss 0.9
vdec dec vss 0
.ends

* one autozero capacitor, read back at the first frequency
.subckt azcap top bottom vss
caz top bottom {az_c}
.ends
