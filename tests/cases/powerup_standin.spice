* ideal whole-circuit stand-in for power-up: uv a fixed drop below vdd, with an optional dip
.param trip_v=2.970
.param bias_delay=3u
.param uv_drop=0.3
.param dip_start=0
.param dip_stop=0
.param dip_drop=0

* a comparator that decides high until bias_ok rises
.subckt veedaz_analog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok
rload vrail vss 808k
bok bias_ok vss v = v(vdd) * min(max((time - bias_delay) / 20n, 0), 1)
bdec dec vss v = v(bias_ok) < v(vdd) / 2 || v(vrail) > trip_v ? v(vdd) : 0
.ends

.subckt veedaz vdd vss vrail vref clk rst_n trim_en trim_start trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done trim_error uv
xanalog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok veedaz_analog
buv uv vss v = v(vdd) - uv_drop - (time > dip_start && time < dip_stop ? dip_drop : 0)

* idle outputs
rcode0 trim_code0 vss 1meg
rcode1 trim_code1 vss 1meg
rcode2 trim_code2 vss 1meg
rcode3 trim_code3 vss 1meg
rcode4 trim_code4 vss 1meg
rdone trim_done vss 1meg
rerror trim_error vss 1meg
.ends
