veedaz divider and tap mux ratio at every code, code lines from sources
@INCLUDES@

vsup vdd 0 {vdd}
vrailsrc vrail 0 2.970

* one sweep source, decoded to the five code lines
vcode code 0 0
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

.control
set num_threads=1
set numdgt=10
dc vcode 0 31 1
let ratio = v(vtap) / v(vrail)
let high = v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4)

* print keeps ten digits where echo keeps six
let n = 0
while n < 32
  set name = ratio_$&n
  let $name = ratio[n]
  print $name
  let lines = high[n] / v(vdd)[n]
  echo "lines_$&n = $&lines"
  let n = n + 1
end
rusage time
.endc
.end
