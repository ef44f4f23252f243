* ideal whole-circuit stand-in with a known trip, for the trip search
.param trip_v=2.9713
.subckt veedaz vdd vss vrail vref clk rst_n trim_en trim_start trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done trim_error uv
rok bias_ok vdd 1
rload vrail vss 808k
bdec dec vss v = v(vrail) > trip_v ? v(vdd) : 0
buv uv vss v = v(vrail) > trip_v ? 0 : v(vdd)
.ends
