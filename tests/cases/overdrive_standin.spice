* ideal whole-circuit stand-in with a known threshold and a decision time set by the overdrive
.param offset_v=0.4m
.param assert_charge=13n
.param release_charge=8n
.param bias_delay=4u
.param bias_ok_level=1

* divider with the trip ratio, and a comparator that decides high until bias_ok rises
.subckt veedaz_analog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok
rtop vrail vtap {808k * (1 - 1 / 2.97)}
rbottom vtap vss {808k / 2.97}
bok bias_ok vss v = bias_ok_level * v(vdd) * min(max((time - bias_delay) / 10n, 0), 1)
bdec dec vss v = v(bias_ok) < v(vdd) / 2 || v(vtap) > v(vref) + offset_v ? v(vdd) : 0
.ends

.subckt veedaz vdd vss vrail vref clk rst_n trim_en trim_start trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done trim_error uv
xanalog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok veedaz_analog
etap tap vss vrail vss {1 / 2.97}

* overdrive integrated on each side of the threshold and cleared on the other
* The integrators hold still until 1 us, so that the operating point has a solution.
cbelow below vss 1
rbelow below vss 1e12
bbelow vss below i = time > 1u && v(tap) < v(vref) + offset_v ? v(vref) + offset_v - v(tap) : -1e9 * v(below)
cabove above vss 1
rabove above vss 1e12
babove vss above i = time > 1u && v(tap) > v(vref) + offset_v ? v(tap) - v(vref) - offset_v : -1e9 * v(above)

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
