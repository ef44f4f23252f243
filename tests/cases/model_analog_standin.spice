* ideal bias, phase generator and comparator with a known offset and bias_ok time, for the model's decks on the analog top
.param offset_v=0.7m bias_at=0

* ibias carries bias_ok's level, so the comparator knows when it is biased
.subckt bias vdd vss ibias bias_ok
bbias bias_ok vss v = v(vdd) * min(max((time - bias_at) / 2n, 0), 1)
bready ibias vss v = v(bias_ok)
.ends

.subckt phasegen vdd vss clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc
rlc lc clk 1
rphi1 phi1 vss 1meg
rphi1_b phi1_b vss 1meg
rphi1e phi1e vss 1meg
rphi1e_b phi1e_b vss 1meg
rphi2 phi2 vss 1meg
rphi2_b phi2_b vss 1meg
rpr pr vss 1meg
rpr_b pr_b vss 1meg
.ends

* dec reads high, whatever the tap, until the bias is up
.subckt comparator vdd vss ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec
bdec dec vss v = v(ibias) < v(vdd) / 2 ? v(vdd) : (v(vtap) > v(vref) + offset_v ? v(vdd) : 0)
.ends
