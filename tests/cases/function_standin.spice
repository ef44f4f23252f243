* scripted whole-circuit stand-in for the function bench, right unless a parameter plants a fault
.param bias_delay=4u
.param bias_ok_level=1
.param origin={floor((bias_delay + 5n) / 1u) * 1u + 1u}
.param hold=2.5u
.param trip_v=2.970
.param dip_start=0
.param dip_stop=0
.param dip_level=0
.param code_found=16
.param stray_shift=0
.param code_end=0
.param done_search=1
.param error_search=0
.param error_end=1
.func bit(code, k) {floor(code / 2^k) - 2 * floor(code / 2^(k + 1))}

.subckt veedaz_analog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok
bok bias_ok vss v = bias_ok_level * v(vdd) * min(max((time - bias_delay) / 10n, 0), 1)
rload vrail vss 808k
bdec dec vss v = v(vrail) > trip_v ? v(vdd) : 0
.ends

* the sequence starts at origin, the first clock edge after bias_ok
.subckt veedaz vdd vss vrail vref clk rst_n trim_en trim_start trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done trim_error uv
xanalog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok veedaz_analog

* uv held until hold after bias_ok and through each search, forced to dip_level during the dip,
* and otherwise high while the rail is below trip_v
bsearch search vss v = (time > origin + 6.5u && time < origin + 18.5u)
+ || (time > origin + 51.5u && time < origin + 63u) ? 1 : 0
bforced forced vss v = time < bias_delay + hold || v(search) > 0.5 ? 1 : 0
bdip dip vss v = time > dip_start && time < dip_stop ? 1 : 0
buv uv vss v = v(dip) > 0.5 ? dip_level : v(forced) > 0.5 || v(vrail) < trip_v ? v(vdd) : 0

* code 5 from trim_in, code_found after the search, shifted by stray_shift after the stray
* start, and code_end after the search at 3.3 V
bcode code vss v = time < origin + 18.5u ? 5 : time < origin + 40.5u ? code_found
+ : time < origin + 51.5u ? code_found + stray_shift : time < origin + 63u ? 8 : code_end
bcode0 trim_code0 vss v = v(vdd) * bit(v(code), 0)
bcode1 trim_code1 vss v = v(vdd) * bit(v(code), 1)
bcode2 trim_code2 vss v = v(vdd) * bit(v(code), 2)
bcode3 trim_code3 vss v = v(vdd) * bit(v(code), 3)
bcode4 trim_code4 vss v = v(vdd) * bit(v(code), 4)
bdone trim_done vss v = time > origin + 18.5u ? v(vdd) * done_search : 0
berror trim_error vss v = time < origin + 18.5u ? 0 : time < origin + 63u ? v(vdd) * error_search
+ : v(vdd) * error_end
.ends
