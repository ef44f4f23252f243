veedaz supply and rail current of the whole circuit, comparing every cycle

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/veedaz.spice

vsup vdd_src 0 pwl(0 0 2u {vdd})
rsup vdd_src vdd 10
vrailsrc rail_src 0 {vrail}
rrail rail_src vrail 100
crail vrail 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
vclk clk_src 0 pulse(0 {vdd} 3u 2n 2n 498n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 4.5u 0 4.502u {vdd})
rrst rst_src rst_n 1k
vhigh high 0 {vdd}

* code 16, no search
xdut vdd 0 vrail vref clk rst_n 0 0 0 0 0 0 0 high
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
save i(vsup) i(vrailsrc) v(xdut.bias_ok) v(clk)
tran 2n 24u

* a failed meas sets nothing, so each one is preset and checked
let bias_up = -1
let tstart = -1
let tstop = -1
meas tran bias_up when v(xdut.bias_ok) = 0.9 rise=1
meas tran tstart when v(clk) = 0.9 rise=14
meas tran tstop when v(clk) = 0.9 rise=20
if bias_up lt 0 or tstart lt 0 or tstop lt 0
  echo "bias_ok or the clock never rose"
  quit 1
end
if bias_up gt tstart
  echo "bias_ok rose after the averaging window began"
  quit 1
end
meas tran ivdd avg i(vsup) from=tstart to=tstop
meas tran irail avg i(vrailsrc) from=tstart to=tstop
let ivdd_ua = -1e6 * ivdd
let irail_ua = -1e6 * irail
echo "ivdd_ua = $&ivdd_ua"
echo "irail_ua = $&irail_ua"
rusage time
.endc
.end
