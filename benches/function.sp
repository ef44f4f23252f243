veedaz whole circuit from power-up: bias start, reset, trim search, rail dips across the trip

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/veedaz_analog.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/veedaz.spice

.csparam half={vdd / 2}

* rail, trim_en and trim_start are given their sequences once bias_ok has risen
vsup vdd_src 0 pwl(0 0 2u {vdd})
rsup vdd_src vdd 10
vrailsrc rail_src 0 pwl(0 2.96817 1 2.96817)
rrail rail_src vrail 100
crail vrail 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
vclk clk_src 0 pulse(0 {vdd} 3u 2n 2n 498n 1u)
rclk clk_src clk 1k
* the power-on reset falls from unknown at start-up, which the co-simulated logic
* only sees as an edge, so the source gives it one
vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 4.5u 0 4.502u {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 {vdd} 1 {vdd})
ren en_src trim_en 1k
vstart start_src 0 pwl(0 0 1 0)
rstart start_src trim_start 1k
vhigh high 0 {vdd}

* stored code 5
xdut vdd 0 vrail vref clk rst_n trim_en trim_start 0 high 0 high 0 0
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
save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(error) v(uv) v(vdd) v(xdut.bias_ok)
save v(vrail) v(clk)

* bias_ok first, within a limit that leaves the slowest start-up room for the whole run
let limit = 100u
stop when v(xdut.bias_ok) > $&half
tran 10n $&limit
if vecmax(v(xdut.bias_ok)) lt half
  echo "bias_ok never rose"
  quit 1
end
let bias_up = -1
meas tran bias_up when v(xdut.bias_ok) = $&half rise=1
if bias_up lt 0
  echo "bias_ok never rose"
  quit 1
end

* the first two latch edges after bias_ok give the origin and the period
let edges = vector(2)
let n = 0
while n < 2
  delete all
  stop when v(clk) < $&half
  resume
  delete all
  stop when v(clk) > $&half
  resume
  let last = length(time) - 1
  let edges[n] = time[last]
  let n = n + 1
end
let origin = edges[0]
let second = edges[1]
let period = second - origin
if time[last] ge limit or period lt 0.5u or period gt 2u
  echo "no clock period after bias_ok"
  quit 1
end

* sequences in cycles from the origin, values in volts or in units of vdd
* trim search at the trim rail, then 3.3 V with dips across the trip; trim_en
* high for the search, low for a stray start at 3.3 V, then high again
compose rail values 0 2.96817 21 2.96817 21.2 3.3 26 3.3 26.2 2.90 29 2.90 29.2 3.3
+ 32 3.3 32.2 2.955 35 2.955 35.2 2.985 38 2.985 38.2 3.3
compose enable values 0 1 37 1 37.01 0 49 0 49.01 1
compose start values 0 0 6 0 6.01 1 10 1 10.01 0 40 0 40.01 1 44 1 44.01 0
+ 51 0 51.01 1 55 1 55.01 0
let supply = 2 * half
let k = 0
while k < length(rail)
  let rail[k] = origin + rail[k] * period
  let k = k + 2
end
let k = 0
while k < length(enable)
  let enable[k] = origin + enable[k] * period
  let enable[k + 1] = enable[k + 1] * supply
  let k = k + 2
end
let k = 0
while k < length(start)
  let start[k] = origin + start[k] * period
  let start[k + 1] = start[k + 1] * supply
  let k = k + 2
end
alter @vrailsrc[pwl] = [ $&rail ]
alter @ven[pwl] = [ $&enable ]
alter @vstart[pwl] = [ $&start ]
let tend = origin + 66 * period
delete all
stop when time = $&tend
resume
let last = length(time) - 1
if time[last] lt tend - 1n
  echo "the run ended before the sequence"
  quit 1
end
wrdata function_waves.txt v(vrail) v(uv) v(xdut.bias_ok) v(vdd) v(done)

let t_trim = origin + 20 * period
meas tran trim_rail find v(vrail) at=$&t_trim

let errors = 0

* uv held from power-up until the second latch edge after bias_ok
meas tran uv_low_bias min v(uv) from=2.1u to=$&second
if uv_low_bias lt half
  echo "check uv while bias_ok low: fail"
  let errors = errors + 1
end

* search lands on 15 or 16, uv held during it
let t_code = origin + 21 * period
meas tran c0 find v(code0) at=$&t_code
meas tran c1 find v(code1) at=$&t_code
meas tran c2 find v(code2) at=$&t_code
meas tran c3 find v(code3) at=$&t_code
meas tran c4 find v(code4) at=$&t_code
let code = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half) + 8 * (c3 gt half) + 16 * (c4 gt half)
if code lt 15 or code gt 16
  echo "check search code: fail"
  let errors = errors + 1
end
meas tran done_search find v(done) at=$&t_code
meas tran error_search find v(error) at=$&t_code
if done_search lt half or error_search gt half
  echo "check search flags: fail"
  let errors = errors + 1
end
let t_from = origin + 8 * period
let t_to = origin + 18 * period
meas tran uv_search min v(uv) from=$&t_from to=$&t_to
if uv_search lt half
  echo "check uv during search: fail"
  let errors = errors + 1
end

* uv follows the rail, read at the end of each level
let t_a = origin + 25.9 * period
let t_b = origin + 28.9 * period
let t_c = origin + 31.9 * period
let t_d = origin + 34.9 * period
let t_e = origin + 37.9 * period
meas tran uv_a find v(uv) at=$&t_a
meas tran uv_b find v(uv) at=$&t_b
meas tran uv_c find v(uv) at=$&t_c
meas tran uv_d find v(uv) at=$&t_d
meas tran uv_e find v(uv) at=$&t_e
if uv_a gt half or uv_b lt half or uv_c gt half or uv_d lt half or uv_e gt half
  echo "check uv across the trip: fail"
  let errors = errors + 1
end

* start without trim_en at 3.3 V keeps the code and uv
let t_kept = origin + 48 * period
meas tran c0s find v(code0) at=$&t_kept
meas tran c1s find v(code1) at=$&t_kept
meas tran c2s find v(code2) at=$&t_kept
meas tran c3s find v(code3) at=$&t_kept
meas tran c4s find v(code4) at=$&t_kept
let code_kept = (c0s gt half) + 2 * (c1s gt half) + 4 * (c2s gt half) + 8 * (c3s gt half) + 16 * (c4s gt half)
let t_from = origin + 40 * period
meas tran uv_stray max v(uv) from=$&t_from to=$&t_kept
if code_kept ne code or uv_stray gt half
  echo "check start without trim_en: fail"
  let errors = errors + 1
end

* start with trim_en at 3.3 V ends at code 0 with trim_error
let t_end = origin + 65.9 * period
meas tran c0e find v(code0) at=$&t_end
meas tran c1e find v(code1) at=$&t_end
meas tran c2e find v(code2) at=$&t_end
meas tran c3e find v(code3) at=$&t_end
meas tran c4e find v(code4) at=$&t_end
meas tran error_end find v(error) at=$&t_end
let code_end = (c0e gt half) + 2 * (c1e gt half) + 4 * (c2e gt half) + 8 * (c3e gt half) + 16 * (c4e gt half)
if code_end ne 0 or error_end lt half
  echo "check end stop: fail"
  let errors = errors + 1
end

let bias_ok_us = bias_up / 1u
echo "code = $&code"
echo "bias_ok_us = $&bias_ok_us"
echo "trim_rail_v = $&trim_rail"
echo "errors = $&errors"
rusage time
.endc
.end
