* veedaz analog top with its control logic
.subckt veedaz vdd vss vrail vref clk rst_n trim_en trim_start trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done trim_error uv

xanalog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok veedaz_analog

xctrl vdd vss clk rst_n dec bias_ok trim_en trim_start trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done trim_error uv ctrl
.ends
