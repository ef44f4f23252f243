veedaz power-up with the rail below the trip: uv held from the supply ramp on

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/veedaz_analog.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/veedaz.spice

.param tramp=1u settle=25u
.param release={tramp * 1.6 / vdd}
.csparam tramp={tramp}
.csparam settle={settle}
.csparam release={release}
.csparam half={vdd / 2}

* supply ramp, rail 70 mV below the trip from the start
vsup vdd_src 0 pwl(0 0 {tramp} {vdd})
rsup vdd_src vdd 10
vrailsrc rail_src 0 2.90
rrail rail_src vrail 100
crail vrail 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p

* clock and reset come from logic on the same supply, so their levels follow vdd
* The reset is released as early as allowed, when vdd passes 1.6 V. It also
* falls at 5 ns, because the co-simulated logic resets only on an edge.
vclkunit clk_unit 0 pulse(0 1 100n 2n 2n 498n 1u)
bclk clk_src 0 v = v(vdd) * v(clk_unit)
rclk clk_src clk 1k
vrstunit rst_unit 0 pwl(0 0 {release} 0 {release + 2n} 1)
vrstedge rst_edge 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
brst rst_src 0 v = v(vdd) * v(rst_unit) + v(rst_edge)
rrst rst_src rst_n 1k
vhigh high 0 {vdd}

* stored code 16, no search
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
save v(uv) v(vdd) v(clk) v(xdut.bias_ok) v(xdut.dec)

* bias_ok first, within a limit that leaves the slowest start-up room for the decision
let tstop = tramp + settle
let limit = tstop + 30u
stop when v(xdut.bias_ok) > $&half
tran 10n $&limit
if vecmax(v(xdut.bias_ok)) lt half
  echo "error: bias_ok never rose"
  quit 1
end

* the comparator's decision 200 ns after the third latch edge from bias_ok
let n = 0
while n < 3
  delete all
  stop when v(clk) < $&half
  resume
  delete all
  stop when v(clk) > $&half
  resume
  let n = n + 1
end
let last = length(time) - 1
let read = time[last] + 200n
delete all
stop when time = $&read
resume
let last = length(time) - 1
if time[last] lt read - 1n or time[last] ge limit
  echo "error: no third clock edge after bias_ok"
  quit 1
end
let decision = v(xdut.dec)[last] gt 0.5 * v(vdd)[last]

* and at least the whole settling time
if time[last] lt tstop
  delete all
  stop when time = $&tstop
  resume
end

let errors = 0
let t_up = -1
let t_bias = -1
meas tran t_up when v(vdd) = 1.6 rise=1
meas tran t_bias when v(xdut.bias_ok) = 0.9 rise=1
if t_up lt 0 or t_bias lt 0
  echo "error: vdd or bias_ok never rose"
  quit 1
end

* uv at least half the supply from vdd at 1.6 V to the end
let window = time ge t_up
let margin = (v(uv) - 0.5 * v(vdd)) * window + (1 - window)
let uv_margin_v = vecmin(margin)
if uv_margin_v le 0
  echo "check uv held below the trip: fail"
  let errors = errors + 1
end

* the comparator sees the rail low once biased
if decision
  echo "check dec low once biased: fail"
  let errors = errors + 1
end

let bias_ok_us = (t_bias - t_up) / 1u
echo "bias_ok_after_1v6_us = $&bias_ok_us"
echo "uv_margin_v = $&uv_margin_v"
echo "errors = $&errors"
rusage time
.endc
.end
