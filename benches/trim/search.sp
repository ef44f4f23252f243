veedaz production trim search on the whole circuit
@INCLUDES@

vsup vdd_src 0 pwl(0 0 2u {vdd})
rsup vdd_src vdd 10
cdec vdd 0 100p
vrailsrc rail_src 0 @RAIL@
rrail rail_src vrail @RAIL_SOURCE@
crail vrail 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
vclk clk_src 0 pulse(0 {vdd} 3u 2n 2n 498n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 4.5u 0 4.502u {vdd})
rrst rst_src rst_n 1k
vhigh high 0 {vdd}
vstart start_src 0 pwl(0 0 @START@ 0 @STARTEDGE@ {vdd})
rstart start_src trim_start 1k

* previous code 16
xdut vdd 0 vrail vref clk rst_n high trim_start 0 0 0 0 0 high
+ code0 code1 code2 code3 code4 done error uv veedaz
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
cdone done 0 5f
cerror error 0 5f
cuv uv 0 5f

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(error) v(vrail) v(vdd) v(xdut.bias_ok)
tran 10n @TSTOP@
meas tran bias_up when v(xdut.bias_ok) = 0.9 rise=1
if bias_up = 0
  echo "bias_ok never rose"
  quit 1
end
let bias_ok_us = bias_up / 1u
meas tran vrail_pin find v(vrail) at=@TEND@
meas tran b0 find v(code0) at=@TEND@
meas tran b1 find v(code1) at=@TEND@
meas tran b2 find v(code2) at=@TEND@
meas tran b3 find v(code3) at=@TEND@
meas tran b4 find v(code4) at=@TEND@
meas tran d find v(done) at=@TEND@
meas tran e find v(error) at=@TEND@
meas tran supply find v(vdd) at=@TEND@
let half = supply / 2
let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half)
let trim_done = d gt half
let trim_error = e gt half
echo "bias_ok_us = $&bias_ok_us"
echo "search_rail_v = $&vrail_pin"
echo "code = $&code"
echo "trim_done = $&trim_done"
echo "trim_error = $&trim_error"
rusage time
.endc
.end
