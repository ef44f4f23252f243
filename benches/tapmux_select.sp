veedaz tap mux code to tap selection, every tap at its own level and the 32 codes in turn

.param tap_base=0.9 tap_step=5m

vdd vdd 0 {vdd}
vss vss 0 0

* tap k at tap_base + k * tap_step, so that a wrong tap is at least one step off
vt0 t0 0 {tap_base + 0 * tap_step}
vt1 t1 0 {tap_base + 1 * tap_step}
vt2 t2 0 {tap_base + 2 * tap_step}
vt3 t3 0 {tap_base + 3 * tap_step}
vt4 t4 0 {tap_base + 4 * tap_step}
vt5 t5 0 {tap_base + 5 * tap_step}
vt6 t6 0 {tap_base + 6 * tap_step}
vt7 t7 0 {tap_base + 7 * tap_step}
vt8 t8 0 {tap_base + 8 * tap_step}
vt9 t9 0 {tap_base + 9 * tap_step}
vt10 t10 0 {tap_base + 10 * tap_step}
vt11 t11 0 {tap_base + 11 * tap_step}
vt12 t12 0 {tap_base + 12 * tap_step}
vt13 t13 0 {tap_base + 13 * tap_step}
vt14 t14 0 {tap_base + 14 * tap_step}
vt15 t15 0 {tap_base + 15 * tap_step}
vt16 t16 0 {tap_base + 16 * tap_step}
vt17 t17 0 {tap_base + 17 * tap_step}
vt18 t18 0 {tap_base + 18 * tap_step}
vt19 t19 0 {tap_base + 19 * tap_step}
vt20 t20 0 {tap_base + 20 * tap_step}
vt21 t21 0 {tap_base + 21 * tap_step}
vt22 t22 0 {tap_base + 22 * tap_step}
vt23 t23 0 {tap_base + 23 * tap_step}
vt24 t24 0 {tap_base + 24 * tap_step}
vt25 t25 0 {tap_base + 25 * tap_step}
vt26 t26 0 {tap_base + 26 * tap_step}
vt27 t27 0 {tap_base + 27 * tap_step}
vt28 t28 0 {tap_base + 28 * tap_step}
vt29 t29 0 {tap_base + 29 * tap_step}
vt30 t30 0 {tap_base + 30 * tap_step}
vt31 t31 0 {tap_base + 31 * tap_step}

* one swept source carries the code, each select input takes its bit
vcode code 0 0
bc0 c0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bc1 c1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc2 c2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc3 c3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc4 c4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))

x1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ c0 c1 c2 c3 c4 vtap vdd vss tapmux

.control
set num_threads=1
save v(vtap) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
dc vcode 0 31 1

* a failed sweep leaves no vtap, and the run stops
let points = 0
let points = length(v(vtap))
if points ne 32
  echo "error: dc sweep over the codes gave $&points points"
  quit 1
end

let select_errors = 0
let code = 0
while code < 32
  let own = -100
  let own = v(t$&code)[code]
  if own < -10
    echo "error: tap $&code not read"
    quit 1
  end
  let level = v(vtap)[code]
  if abs(level - own) > 0.1m
    echo "code $&code off its tap: vtap $&level V, tap $&own V"
    let select_errors = select_errors + 1
  end
  let code = code + 1
end

echo "select_errors = $&select_errors"
rusage time
.endc
.end
