* switch stand-ins: a resistor across, and leaks from b to either rail
.param r_across=10k
.param r_ground=1e15
.param r_supply=1e15

.subckt switch a b en en_b vdd vss
racross a b {r_across}
.ends

.subckt fbswitch a b en en_b vdd vss ref hold
racross a b {r_across}
rground b vss {r_ground}
rsupply b vdd {r_supply}
.ends
