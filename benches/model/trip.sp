veedaz model trip at held codes, divider, tap mux, bias, phase generator and comparator
@INCLUDES@

* supply at its value from the start, so an operating point replaces the power-up
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
cdec vdd 0 100p
vrailsrc vrail 0 2.970
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk clk_src clk 1k

* code lines decoded from one source in place of the logic
vcode code 0 16
bcode0 code0 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
bcode1 code1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bcode2 code2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bcode3 code3 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
bcode4 code4 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))

xdiv vrail 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 divider
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ code0 code1 code2 code3 code4 vtap vdd 0 tapmux
xbias vdd 0 ibias bias_ok bias
xphase vdd 0 clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc phasegen
xcomp vdd 0 ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec comparator

* wire estimates of the top level and the logic's input
cvtap vtap 0 5f
cdec_load dec 0 5f

.control
set num_threads=1
set numdgt=10
save v(dec) v(vdd) v(bias_ok)
compose codes values @CODES@

* two warm-up cycles, then one decision a cycle read 200 ns after the latch fires
* A rail window of 36 mV (12 mV at the tap) in 8 decisions resolves each trip
* to 0.05 mV at the tap. The window is centred on the code's ideal trip, so a
* trip more than 6 mV (tap) from it fails the run.
let warmup = 2
let decisions = 8
let half = 18m
let stops = warmup + length(codes) * decisions
let n = 1
while n <= stops
  let tstop = n * 1u + 200n
  stop when time = $&tstop
  let n = n + 1
end

let index = 0
let code = codes[index]
let centre = 2.970 / (1 + 0.0015 * (code - 15.5))
let lo = centre - half
let hi = centre + half
let trial = centre
let made = 0
let highs = 0
let lows = 0
alter vcode dc = $&code
alter vrailsrc dc = $&trial
let tend = stops * 1u + 300n
tran 10n $&tend
let last = length(v(vdd)) - 1
let bias_high = v(bias_ok)[last] gt v(vdd)[last] / 2
echo "bias_high = $&bias_high"
if bias_high = 0
  echo "bias_ok is low after the operating point"
  quit 1
end

let n = 1
while n <= stops
  if n gt warmup
    let last = length(v(dec)) - 1
    if v(dec)[last] gt v(vdd)[last] / 2
      let hi = trial
      let highs = highs + 1
    else
      let lo = trial
      let lows = lows + 1
    end
    let made = made + 1
  end
  if made = decisions
    if highs = 0 or lows = 0
      echo "code $&code: the comparator never decided both ways"
      quit 1
    end
    set name = trip_$&code
    let $name = (lo + hi) / 2
    print $name
    let index = index + 1
    if index lt length(codes)
      let code = codes[index]
      let centre = 2.970 / (1 + 0.0015 * (code - 15.5))
      let lo = centre - half
      let hi = centre + half
      let made = 0
      let highs = 0
      let lows = 0
      alter vcode dc = $&code
    end
  end
  let trial = (lo + hi) / 2
  alter vrailsrc dc = $&trial
  if n lt stops
    resume
  end
  let n = n + 1
end
rusage time
.endc
.end
