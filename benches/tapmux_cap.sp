veedaz tap mux capacitance at 1 MHz, on vtap at code 16 and on each tap with the far end selected

vdd vdd 0 {vdd}
vss vss 0 0

* taps at 1.0 V and ac ground, the loop below drives one at a time
vt0 t0 0 1.0 ac 0
vt1 t1 0 1.0 ac 0
vt2 t2 0 1.0 ac 0
vt3 t3 0 1.0 ac 0
vt4 t4 0 1.0 ac 0
vt5 t5 0 1.0 ac 0
vt6 t6 0 1.0 ac 0
vt7 t7 0 1.0 ac 0
vt8 t8 0 1.0 ac 0
vt9 t9 0 1.0 ac 0
vt10 t10 0 1.0 ac 0
vt11 t11 0 1.0 ac 0
vt12 t12 0 1.0 ac 0
vt13 t13 0 1.0 ac 0
vt14 t14 0 1.0 ac 0
vt15 t15 0 1.0 ac 0
vt16 t16 0 1.0 ac 0
vt17 t17 0 1.0 ac 0
vt18 t18 0 1.0 ac 0
vt19 t19 0 1.0 ac 0
vt20 t20 0 1.0 ac 0
vt21 t21 0 1.0 ac 0
vt22 t22 0 1.0 ac 0
vt23 t23 0 1.0 ac 0
vt24 t24 0 1.0 ac 0
vt25 t25 0 1.0 ac 0
vt26 t26 0 1.0 ac 0
vt27 t27 0 1.0 ac 0
vt28 t28 0 1.0 ac 0
vt29 t29 0 1.0 ac 0
vt30 t30 0 1.0 ac 0
vt31 t31 0 1.0 ac 0

* code bits, 0 or 1 scaled to vdd: low sets c0 to c3, high sets c4
vlow low 0 0
vhigh high 0 1
ec0 c0 0 low 0 {vdd}
ec1 c1 0 low 0 {vdd}
ec2 c2 0 low 0 {vdd}
ec3 c3 0 low 0 {vdd}
ec4 c4 0 high 0 {vdd}

* ideal current into vtap, whose dc level comes through the selected switch
itap 0 vtap dc 0 ac 1u

x1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ c0 c1 c2 c3 c4 vtap vdd vss tapmux

.control
set num_threads=1

* results live in the const plot, which every ac plot can see
* a figure under 1 aF means an open node, so it fails like a non-positive one
setplot const
let omega = 2 * pi * 1e6
let vtap_ff = -1
let line_ff = -1
let taps_ff = 0
let good = 0
let tap = 0

* vtap at code 16
ac lin 1 1e6 1e6
let vtap_ff = imag(1u / v(vtap)) / omega * 1e15
let good = (vtap_ff gt 1m) * (vtap_ff lt 1e6)
if good eq 0
  echo "error: vtap capacitance not measured ($&vtap_ff fF)"
  quit 1
end
echo "vtap_ff = $&vtap_ff"

* each tap alone, at code 31 for taps 0 to 15 and code 0 for the rest
alter itap ac = 0
while tap lt 32
  if tap lt 16
    alter vlow dc = 1
    alter vhigh dc = 1
  else
    alter vlow dc = 0
    alter vhigh dc = 0
  end
  alter vt$&tap ac = 1
  ac lin 1 1e6 1e6
  let line_ff = -1
  let good = 0
  let line_ff = imag(-i(vt$&tap)) / omega * 1e15
  let good = (line_ff gt 1m) * (line_ff lt 1e6)
  if good eq 0
    echo "error: tap $&tap capacitance not measured ($&line_ff fF)"
    quit 1
  end
  echo "tap $&tap: $&line_ff fF"
  let taps_ff = taps_ff + line_ff
  alter vt$&tap ac = 0
  let tap = tap + 1
end

echo "taps_ff = $&taps_ff"
rusage time
.endc
.end
