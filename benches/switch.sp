* switch on-resistance and leakage

vdd vdd 0 {vdd}
vss vss 0 0

* closed, 1 mV forced across it
va a 0 0
vd a c 1m
x1 a c vdd vss vdd vss switch

* open, 1.24 V across it
vpass p 0 1.24
vleft q 0 0
x2 p q vss vdd vdd vss switch

* feedback switch closed, 1 mV forced across it
vfa fa 0 0
vfd fa fc 1m
vhold ref 0 1.0
x3 fa fc vdd vss vdd vss ref vss fbswitch

* feedback switch open in phi2, middle held at vref, output at either rail
* The top plate sits from 0.7 V (ss_cold) to about 0.5 V under vdd (ff_hot, after a
* 100 mV step up).
vtop_low top_low 0 0.7
vtop_high top_high 0 {vdd - 0.45}
x4 vdd top_low vss vdd vdd vss ref vdd fbswitch
x5 vss top_high vss vdd vdd vss ref vdd fbswitch

.control
set num_threads=1

dc va 0 1.25 5m
let ron_kohm = 1m / abs(i(vd)) / 1k
let low = v(a) ge 0.699 and v(a) le 1.001
let wide = v(a) ge 0.699 and v(a) le 1.241
if length(ron_kohm) < 251
  echo "error: sweep incomplete"
  quit 1
end
let ron_max_kohm = vecmax(ron_kohm * low)
let ron_max_all_kohm = vecmax(ron_kohm * wide)
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_max_all_kohm = $&ron_max_all_kohm"

dc vfa 0 1.8 5m
let fb_ron_kohm = 1m / abs(i(vfd)) / 1k
let common = v(fa) ge 0.699 and v(fa) le 1.501
if length(fb_ron_kohm) < 361
  echo "error: feedback switch sweep incomplete"
  quit 1
end
let fb_ron_max_kohm = vecmax(fb_ron_kohm * common)
echo "fb_ron_max_kohm = $&fb_ron_max_kohm"

* both terminals, to include the junctions
op
let ileft = abs(i(vleft))
let ipass = abs(i(vpass))
let ioff_pa = ileft * 1e12
if ipass > ileft
  let ioff_pa = ipass * 1e12
end
echo "ioff_pa = $&ioff_pa"
let fb_low_pa = abs(i(vtop_low)) * 1e12
let fb_high_pa = abs(i(vtop_high)) * 1e12
let fb_ioff_pa = fb_low_pa
if fb_high_pa > fb_low_pa
  let fb_ioff_pa = fb_high_pa
end
echo "fb_ioff_pa = $&fb_ioff_pa"

rusage time
.endc
.end
