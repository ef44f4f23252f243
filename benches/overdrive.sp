veedaz overdrive: threshold by successive approximation, then the tap 10 mV beyond it each way

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/veedaz.spice

vsup vdd_src 0 pwl(0 0 2u {vdd})
rsup vdd_src vdd 10
vrailsrc rail_src 0 2.970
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
save v(xdut.dec) v(xdut.vtap) v(uv) v(vrail) v(rail_src) v(vdd) v(clk) v(xdut.bias_ok)

* decisions are read 200 ns after the latch fires, and the steps land 20 ns
* before a latch edge, the latest a change can arrive
let first = 10
let decisions = 11
let n = first
while n <= first + decisions
  let tstop = n * 1u + 200n
  stop when time = $&tstop
  let n = n + 1
end
let tabove = (first + decisions + 1) * 1u + 200n
let tbelow = (first + decisions + 4) * 1u - 20n
let trelease = (first + decisions + 8) * 1u - 20n
stop when time = $&tabove
stop when time = $&tbelow
stop when time = $&trelease
let tend = (first + decisions + 12) * 1u
tran 2n $&tend

let last = length(v(vdd)) - 1
if v(xdut.bias_ok)[last] lt v(vdd)[last] / 2
  echo "bias_ok is low when the search begins"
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
  alter vrailsrc dc = $&trial
  resume
  let n = n + 1
end
if highs = 0 or lows = 0
  echo "the comparator never decided both ways"
  quit 1
end

* 10 mV at the tap in rail volts, from the divider ratio seen in this run
let last = length(v(vrail)) - 1
let ratio = v(xdut.vtap)[last] / v(vrail)[last]
let threshold = (lo + hi) / 2
let drop = v(rail_src)[last] - v(vrail)[last]
let overdrive = 10m / ratio
let threshold_pin = threshold - drop
let level_above = threshold + overdrive
alter vrailsrc dc = $&level_above
resume
let level_below = threshold - overdrive
alter vrailsrc dc = $&level_below
resume
alter vrailsrc dc = $&level_above
resume

* cycles from each step to uv, in clock periods measured from the edges
meas tran period trig v(clk) val=0.9 rise=20 targ v(clk) val=0.9 rise=21
meas tran uv_rise when v(uv) = 0.9 rise=1 from=$&tbelow
meas tran uv_fall when v(uv) = 0.9 fall=1 from=$&trelease
let assert_cycles = (uv_rise - tbelow) / period
let release_cycles = (uv_fall - trelease) / period
let threshold_tap_mv = 1000 * ratio * threshold_pin
echo "threshold_v = $&threshold_pin"
echo "threshold_tap_mv = $&threshold_tap_mv"
echo "assert_cycles = $&assert_cycles"
echo "release_cycles = $&release_cycles"
wrdata overdrive_waves.txt v(xdut.vtap) v(uv) v(clk) v(rail_src)
rusage time
.endc
.end
