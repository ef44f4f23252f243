veedaz tap mux path resistance at codes 0, 16 and 31, 1 mV forced across the selected path

vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}

* every tap at the tap level, the selected one 1 mV above vtap
vtaps taps 0 1.0
vsel0 sel0 taps 1m
vsel16 sel16 taps 1m
vsel31 sel31 taps 1m
vout0 out0 taps 0
vout16 out16 taps 0
vout31 out31 taps 0

* code 0
x0 sel0 taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ 0 0 0 0 0 out0 vdd vss tapmux

* code 16
x16 taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ sel16 taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ 0 0 0 0 high out16 vdd vss tapmux

* code 31
x31 taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps sel31
+ high high high high high out31 vdd vss tapmux

.control
set num_threads=1
op
let r0 = 1m / abs(i(vsel0)) / 1k
let r16 = 1m / abs(i(vsel16)) / 1k
let r31 = 1m / abs(i(vsel31)) / 1k
let mux_ron_max_kohm = r0
if r16 > mux_ron_max_kohm
  let mux_ron_max_kohm = r16
end
if r31 > mux_ron_max_kohm
  let mux_ron_max_kohm = r31
end
echo "codes 0, 16, 31: $&r0 $&r16 $&r31 kOhm"
echo "mux_ron_max_kohm = $&mux_ron_max_kohm"
rusage time
.endc
.end
