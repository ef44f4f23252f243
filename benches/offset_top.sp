veedaz offset at the tap on the analog top, successive approximation of the rail inside one transient

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/veedaz_analog.spice

.csparam half={vdd / 2}

* supplies, reference and clock from the bench
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
cdec vdd 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
.param duty=0.5
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n {duty*1u - 2n} 1u)
rclk clk_src clk 1k
vrailsrc rail_src 0 {2.97 * vref}
rrail rail_src vrail 100
crail vrail 0 100p
vhigh high 0 {vdd}

* tap 16 of the divider, through the tap mux
xanalog vdd 0 vrail vref clk 0 0 0 0 high dec bias_ok veedaz_analog

* dec and bias_ok loaded by the logic's input pins
cdec_load dec 0 3f
cbias_ok_load bias_ok 0 3f

.control
set num_threads=1
save v(dec) v(bias_ok) v(clk) v(vdd) v(vref) v(vref_src) v(vrail) v(xanalog.vtap)

* bias_ok first
* A stop at the first time point makes resume start a new run, so the first
* look is at 10 ns, where bias_ok may already be high from the operating point.
let limit = 40u
stop when time = 10n
tran 2n $&limit

* the tap's unloaded ratio, from the operating point, where no current flows into vtap
let ratio = v(xanalog.vtap)[0] / v(vrail)[0]
if ratio le 0.3 or ratio ge 0.4
  echo "error: tap ratio at the operating point out of range"
  quit 1
end

if vecmax(v(bias_ok)) lt half
  delete all
  stop when v(bias_ok) > $&half
  resume
end
if vecmax(v(bias_ok)) lt half
  echo "bias_ok never rose"
  quit 1
end

* Cycles are counted from the first latch edge after bias_ok, and each decision
* is read 200 ns after the latch fires. The tap is the unloaded ratio times the
* rail, because vtap itself may already be on the capacitor by then.
* The offset is the tap itself at the threshold, so the divider's ratio sets
* only the search window.
let warmup = 1
let decisions = 8
let cycles = warmup + decisions
let highs = 0
let lows = 0
let tap_low = 0
let tap_high = 0
let cycle = 0
while cycle < cycles
  delete all
  stop when v(clk) < $&half
  resume
  delete all
  stop when v(clk) > $&half
  resume
  let last = length(time) - 1
  let read = time[last] + 200n
  delete all
  stop when time = $&read
  resume
  let last = length(time) - 1
  if time[last] lt read - 1n or time[last] ge limit
    echo "the run ended before decision $&cycle"
    quit 1
  end
  let cycle = cycle + 1
  let tap = ratio * v(vrail)[last]

  * Window of 4 mV either side of vref at the tap. One sample beyond it would by
  * itself put the 3-sigma figure of 30 samples above the 2 mV limit. The window
  * is centred on the reference source, because when bias_ok is high from the
  * operating point the vref pin is still 6 mV off in the first cycle.
  if cycle = 1
    let lo = (v(vref_src)[last] - 4m) / ratio
    let hi = (v(vref_src)[last] + 4m) / ratio
    let trial = (lo + hi) / 2
  end

  if cycle gt warmup
    if v(dec)[last] gt v(vdd)[last] / 2
      let hi = trial
      let tap_high = tap
      let highs = highs + 1
    else
      let lo = trial
      let tap_low = tap
      let lows = lows + 1
    end
    let trial = (lo + hi) / 2
  end
  if cycle lt cycles
    alter vrailsrc dc = $&trial
  end
end

if highs = 0 or lows = 0
  echo "the comparator never decided both ways"
  quit 1
end
let offset_mv = 1000 * ((tap_low + tap_high) / 2 - v(vref)[last])
echo "offset_mv = $&offset_mv"
rusage time
.endc
.end
