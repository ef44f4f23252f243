* ideal whole-circuit stand-in with a known threshold and a decision time set by the overdrive
.param offset_v=0.4m
.param assert_charge=13n
.param release_charge=8n
.subckt veedaz vdd vss vrail vref clk rst_n trim_en trim_start trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done trim_error uv
rok bias_ok vdd 1
rload vrail vss 808k
etap vtap vss vrail vss {1/2.97}
bdec dec vss v = v(vtap) > v(vref) + offset_v ? v(vdd) : 0

* overdrive integrated on each side of the threshold and cleared on the other
* The integrators hold still until 1 us, so that the operating point has a solution.
cbelow below vss 1
rbelow below vss 1e12
bbelow vss below i = time > 1u && v(vtap) < v(vref) + offset_v ? v(vref) + offset_v - v(vtap) : -1e9 * v(below)
cabove above vss 1
rabove above vss 1e12
babove vss above i = time > 1u && v(vtap) > v(vref) + offset_v ? v(vtap) - v(vref) - offset_v : -1e9 * v(above)

* uv set and cleared once an integral reaches its charge, 1 ns to settle
cstate state vss 1n
rstate state vss 1e12
bstate vss state i = v(below) > assert_charge ? 1 - v(state) : v(above) > release_charge ? -v(state) : 0
buv uv vss v = v(vdd) * v(state)

* idle outputs
rcode0 trim_code0 vss 1meg
rcode1 trim_code1 vss 1meg
rcode2 trim_code2 vss 1meg
rcode3 trim_code3 vss 1meg
rcode4 trim_code4 vss 1meg
rdone trim_done vss 1meg
rerror trim_error vss 1meg
.ends
