* ideal whole-circuit stand-in with known supply and rail currents
.param vdd_ohm=360k
.param clock_high_current=10u
.param rail_ohm=1.1meg
.param bias_delay=5u
.param bias_ok_level=1

.subckt veedaz_analog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok
bok bias_ok vss v = bias_ok_level * v(vdd) * min(max((time - bias_delay) / 10n, 0), 1)
rdec dec vss 1meg
.ends

.subckt veedaz vdd vss vrail vref clk rst_n trim_en trim_start trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done trim_error uv
xanalog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok veedaz_analog

* a resistor on each supply, and on vdd a further current while clk is high
rvdd vdd vss {vdd_ohm}
bclock vdd vss i = v(clk) > v(vdd) / 2 ? clock_high_current : 0
rrail vrail vss {rail_ohm}

* idle outputs
rcode0 trim_code0 vss 1meg
rcode1 trim_code1 vss 1meg
rcode2 trim_code2 vss 1meg
rcode3 trim_code3 vss 1meg
rcode4 trim_code4 vss 1meg
rdone trim_done vss 1meg
rerror trim_error vss 1meg
ruv uv vss 1meg
.ends
