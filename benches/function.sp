veedaz whole circuit from power-up: bias start, reset, trim search, rail dips across the trip

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/veedaz.spice

* rail at the trim level, then 3.3 V with dips across the trip
vsup vdd_src 0 pwl(0 0 2u {vdd})
rsup vdd_src vdd 10
vrailsrc rail_src 0 pwl(0 2.96817 31u 2.96817 31.2u 3.3 36u 3.3 36.2u 2.90 39u 2.90 39.2u 3.3
+ 42u 3.3 42.2u 2.955 45u 2.955 45.2u 2.985 48u 2.985 48.2u 3.3)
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

* trim_en high for the search, low for a stray start at 3.3 V, then high again
ven en_src 0 pwl(0 {vdd} 47u {vdd} 47.01u 0 59u 0 59.01u {vdd})
ren en_src trim_en 1k
vstart start_src 0 pwl(0 0 16u 0 16.01u {vdd} 20u {vdd} 20.01u 0 50u 0 50.01u {vdd} 54u {vdd} 54.01u 0
+ 61u 0 61.01u {vdd} 65u {vdd} 65.01u 0)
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
save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(error) v(uv) v(vdd) v(xdut.bias_ok) v(vrail)
tran 2n 76u
wrdata function_waves.txt v(vrail) v(uv) v(xdut.bias_ok) v(vdd) v(done)

meas tran supply find v(vdd) at=30u
let half = supply / 2
meas tran trim_rail find v(vrail) at=30u

* a failed meas sets nothing, so it is preset and checked
let bias_up = -1
meas tran bias_up when v(xdut.bias_ok) = 0.9 rise=1
if bias_up lt 0
  echo "bias_ok never rose"
  quit 1
end

let errors = 0

* uv held from power-up until two cycles after bias_ok rises
let settle = bias_up + 2u
meas tran uv_low_bias min v(uv) from=2.1u to=$&settle
if uv_low_bias lt half
  echo "check uv while bias_ok low: fail"
  let errors = errors + 1
end

* search lands on 15 or 16, uv held during it
meas tran c0 find v(code0) at=31u
meas tran c1 find v(code1) at=31u
meas tran c2 find v(code2) at=31u
meas tran c3 find v(code3) at=31u
meas tran c4 find v(code4) at=31u
let code = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half) + 8 * (c3 gt half) + 16 * (c4 gt half)
if code lt 15 or code gt 16
  echo "check search code: fail"
  let errors = errors + 1
end
meas tran done_search find v(done) at=31u
meas tran error_search find v(error) at=31u
if done_search lt half or error_search gt half
  echo "check search flags: fail"
  let errors = errors + 1
end
meas tran uv_search min v(uv) from=18u to=28u
if uv_search lt half
  echo "check uv during search: fail"
  let errors = errors + 1
end

* uv follows the rail
meas tran uv_a find v(uv) at=35.9u
meas tran uv_b find v(uv) at=38.9u
meas tran uv_c find v(uv) at=41.9u
meas tran uv_d find v(uv) at=44.9u
meas tran uv_e find v(uv) at=47.9u
if uv_a gt half or uv_b lt half or uv_c gt half or uv_d lt half or uv_e gt half
  echo "check uv across the trip: fail"
  let errors = errors + 1
end

* start without trim_en at 3.3 V keeps the code and uv
meas tran c0s find v(code0) at=58u
meas tran c1s find v(code1) at=58u
meas tran c2s find v(code2) at=58u
meas tran c3s find v(code3) at=58u
meas tran c4s find v(code4) at=58u
let code_kept = (c0s gt half) + 2 * (c1s gt half) + 4 * (c2s gt half) + 8 * (c3s gt half) + 16 * (c4s gt half)
meas tran uv_stray max v(uv) from=50u to=58u
if code_kept ne code or uv_stray gt half
  echo "check start without trim_en: fail"
  let errors = errors + 1
end

* start with trim_en at 3.3 V ends at code 0 with trim_error
meas tran c0e find v(code0) at=75.9u
meas tran c1e find v(code1) at=75.9u
meas tran c2e find v(code2) at=75.9u
meas tran c3e find v(code3) at=75.9u
meas tran c4e find v(code4) at=75.9u
meas tran error_end find v(error) at=75.9u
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
