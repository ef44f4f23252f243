* ideal stand-ins with a known threshold, for the benches' own measurement code
.param offset_v=0.7m
.param bias_delay=0
.param bias_ok_level=1

* ibias as a level that follows bias_ok
.subckt bias vdd vss ibias bias_ok
bok bias_ok vss v = bias_ok_level * v(vdd) * min(max((time - bias_delay) / 10n + 1, 0), 1)
rib ibias bias_ok 1meg
.ends

.subckt phasegen vdd vss clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc
rlc lc clk 1
rphi1 phi1 vss 1meg
rphi1b phi1_b vss 1meg
rphi1e phi1e vss 1meg
rphi1eb phi1e_b vss 1meg
rphi2 phi2 vss 1meg
rphi2b phi2_b vss 1meg
rpr pr vss 1meg
rprb pr_b vss 1meg
.ends

* decides high until the bias is up
.subckt comparator vdd vss ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec
bdec decision vss v = v(ibias) < 0.5 || v(vtap) > v(vref) + offset_v ? v(vdd) : 0
rdec decision dec 1k
.ends
