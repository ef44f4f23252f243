veedaz trip with the code held, successive approximation of the rail inside one transient
@INCLUDES@
.csparam supply={vdd}

vsup vdd_src 0 pwl(0 0 2u {vdd})
rsup vdd_src vdd 10
cdec vdd 0 100p
vrailsrc rail_src 0 2.970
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

xdut vdd 0 vrail vref clk rst_n 0 0 0 @TRIM_IN@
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
save v(xdut.dec) v(xdut.bias_ok) v(uv) v(vrail) v(rail_src) v(vdd) v(clk) v(rst_n)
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

* the first trial once the logic lets uv follow dec, three cycles after that
* edge, then one decision per cycle read 200 ns after the latch fires
let first = 3
let decisions = 11
let checks = 5
let stops = first + decisions + checks
let n = first
while n <= stops
  let tstop = edge + n * period + 200n
  stop when time = $&tstop
  let n = n + 1
end
let tend = edge + stops * period + 200n
resume
let last = length(time) - 1
if time[last] lt edge + first * period
  echo "the run ended before the search"
  quit 1
end

let lo = 2.90
let hi = 3.04
let trial = (lo + hi) / 2
let highs = 0
let lows = 0
alter vrailsrc dc = $&trial
resume
let n = 1
while n <= decisions
  let last = length(v(vdd)) - 1
  if v(xdut.dec)[last] gt v(vdd)[last] / 2
    let hi = trial
    let highs = highs + 1
  else
    let lo = trial
    let lows = lows + 1
  end
  let trial = (lo + hi) / 2
  if n lt decisions
    alter vrailsrc dc = $&trial
  end
  resume
  let n = n + 1
end
if highs = 0 or lows = 0
  echo "the comparator never decided both ways"
  quit 1
end

* trip at the pin, the last trial less the drop in the source resistance
let last = length(v(vrail)) - 1
let drop = v(rail_src)[last] - v(vrail)[last]
let trip = (lo + hi) / 2 - drop

* uv on both sides of the trip, 30 mV of rail (10 mV at the tap)
let below = trip + drop - 30m
alter vrailsrc dc = $&below
resume
resume
let last = length(v(uv)) - 1
let uv_below = v(uv)[last] gt v(vdd)[last] / 2
let above = trip + drop + 30m
alter vrailsrc dc = $&above
resume
resume
let last = length(v(uv)) - 1
let uv_above = v(uv)[last] gt v(vdd)[last] / 2
if time[last] lt tend - 1n
  echo "the run ended before the last check"
  quit 1
end

echo "bias_ok_us = $&bias_ok_us"
echo "trip_v = $&trip"
echo "uv_below = $&uv_below"
echo "uv_above = $&uv_above"
rusage time
.endc
.end
