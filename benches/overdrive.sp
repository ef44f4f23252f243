veedaz overdrive: threshold by successive approximation, then the tap 10 mV beyond it each way

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/veedaz_analog.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/veedaz.spice

.csparam half={vdd / 2}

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
save v(xdut.dec) v(xdut.xanalog.vtap) v(xdut.bias_ok)
save v(uv) v(vrail) v(rail_src) v(vdd) v(clk)

* bias_ok first, within a limit that leaves the slowest start-up room for the whole run
let limit = 80u
stop when v(xdut.bias_ok) > $&half
tran 2n $&limit
if vecmax(v(xdut.bias_ok)) lt half
  echo "bias_ok never rose"
  quit 1
end

* Cycles are counted from the first latch edge after bias_ok. Decisions are read
* 200 ns after the latch fires, and the steps land 20 ns before a latch edge, the
* latest a change can arrive.
let warmup = 3
let decisions = 11
let settled = warmup + decisions
let above = settled + 2
let below = above + 4
let cycles = below + 4
let lo = 2.90
let hi = 3.04
let trial = (lo + hi) / 2
let highs = 0
let lows = 0
let edge = 0
let cycle = 0
while cycle < cycles
  delete all
  stop when v(clk) < $&half
  resume
  delete all
  stop when v(clk) > $&half
  resume
  let last = length(time) - 1
  let previous = edge
  let edge = time[last]
  let period = edge - previous
  let read = edge + 200n
  delete all
  stop when time = $&read
  resume
  let last = length(time) - 1
  if time[last] lt read - 1n or time[last] ge limit
    echo "the run ended before cycle $&cycle of the overdrive steps"
    quit 1
  end
  let cycle = cycle + 1

  if cycle = warmup
    alter vrailsrc dc = $&trial
  end

  * search
  if cycle gt warmup and cycle le settled
    if v(xdut.dec)[last] gt v(vdd)[last] / 2
      let hi = trial
      let highs = highs + 1
    else
      let lo = trial
      let lows = lows + 1
    end
    let trial = (lo + hi) / 2
    if cycle lt settled
      alter vrailsrc dc = $&trial
    end
  end

  * 10 mV at the tap in rail volts, from the divider ratio seen in this run
  if cycle = settled
    if highs = 0 or lows = 0
      echo "the comparator never decided both ways"
      quit 1
    end
    let ratio = v(xdut.xanalog.vtap)[last] / v(vrail)[last]
    let threshold = (lo + hi) / 2
    let drop = v(rail_src)[last] - v(vrail)[last]
    let overdrive = 10m / ratio
    let threshold_pin = threshold - drop
    let level_above = threshold + overdrive
    let level_below = threshold - overdrive
    alter vrailsrc dc = $&level_above
  end

  * steps below and back above the threshold
  if cycle = above or cycle = below
    let step = edge + period - 20n
    delete all
    stop when time = $&step
    resume
    if cycle = above
      let tbelow = step
      let step_period = period
      alter vrailsrc dc = $&level_below
    else
      let trelease = step
      alter vrailsrc dc = $&level_above
    end
  end
end

* cycles from each step to uv, in clock periods measured from the edges
* a failed meas keeps the old value, so each one is preset and checked
let uv_rise = -1
let uv_fall = -1
meas tran uv_rise when v(uv) = $&half rise=1 from=$&tbelow
meas tran uv_fall when v(uv) = $&half fall=1 from=$&trelease
if uv_rise lt 0 or uv_fall lt 0
  echo "uv did not follow the steps"
  quit 1
end
let assert_cycles = (uv_rise - tbelow) / step_period
let release_cycles = (uv_fall - trelease) / step_period
let threshold_tap_mv = 1000 * ratio * threshold_pin
echo "threshold_v = $&threshold_pin"
echo "threshold_tap_mv = $&threshold_tap_mv"
echo "assert_cycles = $&assert_cycles"
echo "release_cycles = $&release_cycles"
wrdata overdrive_waves.txt v(xdut.xanalog.vtap) v(uv) v(clk) v(rail_src)
rusage time
.endc
.end
