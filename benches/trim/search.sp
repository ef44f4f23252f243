veedaz production trim search on the whole circuit
@INCLUDES@
.csparam supply={vdd}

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
* trim_start gets its edge once bias_ok is up, by alter
vstart start_src 0 pwl(0 0 1 0)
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
set numdgt=10
save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(error) v(vrail) v(clk) v(rst_n)
save v(xdut.bias_ok) v(xdut.xanalog.vtap)
let half = supply / 2
let period = 1u

* bias_ok, then reset released, then the next rising clock edge
let tmax = 60u
* Every wait is checked, since one that is never met runs on to tmax. The
* first steps pass before the first wait, because a stop on the operating
* point garbles the vectors that follow.
stop after 2
tran 10n $&tmax
delete all
stop when v(xdut.bias_ok) > $&half
resume
delete all
if vecmax(v(xdut.bias_ok)) lt half
  echo "bias_ok never rose"
  quit 1
end
let bias_ok_us = vecmax(time) / 1u
stop when v(rst_n) > $&half
resume
delete all
stop when v(clk) < $&half
resume
delete all
stop when v(clk) > $&half
resume
delete all
let last = length(time) - 1
if time[last] gt tmax - 1n
  echo "the run ended before a clock edge after bias_ok"
  quit 1
end
let edge = time[last]

* trim_start a quarter cycle after the third edge, clear of the falling edge
* that samples it and after bias_ok has passed its synchroniser, and the code
* read late in the autozero phase of the cycle after the search's last bit
let wait = 3
let tstart = edge + (wait + 0.25) * period
let tread = edge + (wait + 14.45) * period
stop when time = $&tstart
resume
delete all
let last = length(time) - 1
if time[last] lt tstart - 1n
  echo "the run ended before trim_start"
  quit 1
end
let trise = tstart + 2n
alter @vstart[pwl] = [ 0 0 $&tstart 0 $&trise $&supply ]
stop when time = $&tread
resume
let last = length(time) - 1
if time[last] lt tread - 1n
  echo "the run ended before the search finished"
  quit 1
end

let vrail_pin = v(vrail)[last]
let tap_ratio = v(xdut.xanalog.vtap)[last] / v(vrail)[last]
let b0 = v(code0)[last] gt half
let b1 = v(code1)[last] gt half
let b2 = v(code2)[last] gt half
let b3 = v(code3)[last] gt half
let b4 = v(code4)[last] gt half
let code = b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4
let trim_done = v(done)[last] gt half
let trim_error = v(error)[last] gt half
echo "bias_ok_us = $&bias_ok_us"
echo "search_rail_v = $&vrail_pin"
echo "search_tap_ratio = $&tap_ratio"
echo "code = $&code"
echo "trim_done = $&trim_done"
echo "trim_error = $&trim_error"
rusage time
.endc
.end
