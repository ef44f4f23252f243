* ideal whole-circuit stand-in with a known trip, ladder, search result and bias_ok time, for the trim decks
.param trip_v=2.9713 step=0.0015 bias_at=4u found=19

* A search counts once trim_start has been high for 0.5 us. It is found only
* if bias_ok was high all that time, and ends in error if it was low.
.subckt veedaz vdd vss vrail vref clk rst_n trim_en trim_start trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done trim_error uv
xanalog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok veedaz_analog
bstarted vss started i = (v(trim_start) > v(vdd) / 2 && v(bias_ok) > v(vdd) / 2) ? 2u : 0
cstarted started vss 1p
bearly vss early i = (v(trim_start) > v(vdd) / 2 && v(bias_ok) < v(vdd) / 2) ? 2u : 0
cearly early vss 1p
bdone trim_done vss v = (v(started) > 1 && v(early) < 0.5) ? v(vdd) : 0
berror trim_error vss v = v(early) > 0.5 ? v(vdd) : 0
bcode0 trim_code0 vss v = v(rst_n) < v(vdd) / 2 ? v(trim_in0) : (v(trim_done) > v(vdd) / 2 ? v(vdd) * (floor(found / 1) - 2 * floor(found / 2)) : 0)
bcode1 trim_code1 vss v = v(rst_n) < v(vdd) / 2 ? v(trim_in1) : (v(trim_done) > v(vdd) / 2 ? v(vdd) * (floor(found / 2) - 2 * floor(found / 4)) : 0)
bcode2 trim_code2 vss v = v(rst_n) < v(vdd) / 2 ? v(trim_in2) : (v(trim_done) > v(vdd) / 2 ? v(vdd) * (floor(found / 4) - 2 * floor(found / 8)) : 0)
bcode3 trim_code3 vss v = v(rst_n) < v(vdd) / 2 ? v(trim_in3) : (v(trim_done) > v(vdd) / 2 ? v(vdd) * (floor(found / 8) - 2 * floor(found / 16)) : 0)
bcode4 trim_code4 vss v = v(rst_n) < v(vdd) / 2 ? v(trim_in4) : (v(trim_done) > v(vdd) / 2 ? v(vdd) * (floor(found / 16) - 2 * floor(found / 32)) : v(vdd))
buv uv vss v = (v(bias_ok) > v(vdd) / 2 && v(dec) > v(vdd) / 2) ? 0 : v(vdd)
.ends

* dec reads high, the wrong way below the trip, until bias_ok rises
.subckt veedaz_analog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok
rload vrail vss 808k
bbias bias_ok vss v = v(vdd) * min(max((time - bias_at) / 2n, 0), 1)
bcode code vss v = (v(trim_code0) > v(vdd) / 2) + 2 * (v(trim_code1) > v(vdd) / 2) + 4 * (v(trim_code2) > v(vdd) / 2)
+ + 8 * (v(trim_code3) > v(vdd) / 2) + 16 * (v(trim_code4) > v(vdd) / 2)
bvtap vtap vss v = v(vrail) / 2.970 * (1 + step * (v(code) - 15.5))
bdec dec vss v = v(bias_ok) < v(vdd) / 2 ? v(vdd) : v(vrail) > trip_v ? v(vdd) : 0
.ends
