veedaz model comparator residual offset at the tap, successive approximation inside one transient
@INCLUDES@

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
cdec vdd 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk clk_src clk 1k

* tap through the divider's Thevenin resistance and the mux load
vtapsrc tap_src 0 {vref}
rtap tap_src vtap 180k
ctap vtap 0 100f

xbias vdd 0 ibias bias_ok bias
xphase vdd 0 clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc phasegen
xcomp vdd 0 ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec comparator
cdec_load dec 0 5f

.control
set num_threads=1
set numdgt=10
save v(dec) v(vtap) v(vref) v(vdd) v(bias_ok)

* two warm-up cycles, then one decision a cycle read 200 ns after the latch fires
* A window of 8 mV in 7 decisions resolves the offset to 0.06 mV, the
* resolution of the trip runs.
let warmup = 2
let decisions = 7
let stops = warmup + decisions
let n = 1
while n <= stops
  let tstop = n * 1u + 200n
  stop when time = $&tstop
  let n = n + 1
end

let highs = 0
let lows = 0
let tend = stops * 1u + 300n
tran 2n $&tend
let last = length(v(vdd)) - 1
let bias_high = v(bias_ok)[last] gt v(vdd)[last] / 2
let vrefnom = v(vref)[0]
let lo = vrefnom - 4m
let hi = vrefnom + 4m
let trial = vrefnom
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
  end
  let trial = (lo + hi) / 2
  alter vtapsrc dc = $&trial
  if n lt stops
    resume
  end
  let n = n + 1
end

if highs = 0 or lows = 0
  echo "the comparator never decided both ways"
  quit 1
end
let last = length(v(vref)) - 1
let offset_mv = 1000 * ((lo + hi) / 2 - v(vref)[last])
echo "bias_high = $&bias_high"
echo "highs = $&highs"
echo "lows = $&lows"
print offset_mv
rusage time
.endc
.end
