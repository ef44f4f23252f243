veedaz supply and rail current of the whole circuit, comparing every cycle

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/veedaz_analog.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/veedaz.spice

.csparam half={vdd / 2}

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

* bias_ok first, within a limit that leaves the slowest start-up room for the whole run
let limit = 60u
stop when v(xdut.bias_ok) > $&half
tran 10n $&limit
if vecmax(v(xdut.bias_ok)) lt half
  echo "bias_ok never rose"
  quit 1
end

* averaged over six cycles from the tenth latch edge after bias_ok, once the bias has settled
let first = 10
let cycles = 6
let n = 0
while n < first + cycles
  delete all
  stop when v(clk) < $&half
  resume
  delete all
  stop when v(clk) > $&half
  resume
  let n = n + 1
  let last = length(time) - 1
  if n = first
    let start_near = time[last] - 10n
  end
end
let stop_near = time[last] - 10n
if time[last] ge limit
  echo "the clock stopped before the averaging window ended"
  quit 1
end

* the window's edges at the clock's crossings, preset because a failed meas sets nothing
let tstart = -1
let tstop = -1
meas tran tstart when v(clk) = $&half rise=1 from=$&start_near
meas tran tstop when v(clk) = $&half rise=1 from=$&stop_near
if tstart lt 0 or tstop le tstart
  echo "the averaging window has no clock edges"
  quit 1
end
meas tran ivdd avg i(vsup) from=$&tstart to=$&tstop
meas tran irail avg i(vrailsrc) from=$&tstart to=$&tstop
let ivdd_ua = -1e6 * ivdd
let irail_ua = -1e6 * irail
echo "ivdd_ua = $&ivdd_ua"
echo "irail_ua = $&irail_ua"
rusage time
.endc
.end
