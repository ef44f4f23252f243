veedaz model trim search on the analog top, code lines from one source in place of the logic
@INCLUDES@
.csparam supply={vdd}

* supply at its value from the start, so an operating point replaces the power-up
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
cdec vdd 0 100p
vrailsrc rail_src 0 @RAIL@
rrail rail_src vrail 100
crail vrail 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk clk_src clk 1k

* code lines decoded from one source in place of the logic
vcode code 0 16
bcode0 code0_src 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
bcode1 code1_src 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bcode2 code2_src 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bcode3 code3_src 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
bcode4 code4_src 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
rcode4 code4_src code4 1k

xdut vdd 0 vrail vref clk code0 code1 code2 code3 code4 dec bias_ok veedaz_analog
* the logic's input pins
cdec_load dec 0 3f
cbias_load bias_ok 0 3f

.control
set num_threads=1
save v(dec) v(vdd) v(bias_ok) v(clk)
let half = supply / 2
let period = 1u

* bias_ok, then the next rising clock edge
let tmax = 40u
* Every wait is checked, since one that is never met runs on to tmax. The
* first steps pass before the first wait, because a stop on the operating
* point garbles the vectors that follow.
stop after 2
tran 10n $&tmax
delete all
stop when v(bias_ok) > $&half
resume
delete all
if vecmax(v(bias_ok)) lt half
  echo "bias_ok never rose"
  quit 1
end
let bias_ok_us = vecmax(time) / 1u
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

* two warm-up cycles, then one bit a cycle read 200 ns after the latch fires
* A high decision clears the bit under trial, as in the logic's code_next.
let warmup = 2
let bits = 5
let stops = warmup + bits
let n = 1
while n <= stops
  let tstop = edge + (n - 1) * period + 200n
  stop when time = $&tstop
  let n = n + 1
end

let trial = 16
let code = 16
let highs = 0
let lows = 0
let n = 1
while n <= stops
  resume
  if n gt warmup
    let last = length(v(dec)) - 1
    if v(dec)[last] gt half
      let code = code - trial
      let highs = highs + 1
    else
      let lows = lows + 1
    end
    let trial = floor(trial / 2)
    let code = code + trial
    alter vcode dc = $&code
  end
  let n = n + 1
end
let last = length(time) - 1
if time[last] lt tstop - 1n
  echo "the run ended before the last decision"
  quit 1
end
echo "bias_ok_us = $&bias_ok_us"
echo "highs = $&highs"
echo "lows = $&lows"
echo "code = $&code"
rusage time
.endc
.end
