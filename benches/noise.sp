veedaz input-referred noise estimate from .noise in the autozero and compare configurations

.include $ROOT/spice/comparator.spice

* compare configuration with the tap on Cp, vref on Cm and the feedback open
* The open feedback switches leave each preamp input at its output's dc level,
* as after autozero.
vsup1 vdd1_src 0 {vdd}
rsup1 vdd1_src vdd1 10
vrail1 rail1_src 0 dc 2.970 ac 1
rrail1 rail1_src rail1 100
vref1 ref1_src 0 {vref}
rref1 ref1_src ref1 1k
vcode1 code_hi 0 {vdd}
xdiv1 rail1 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 divider
xmux1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ 0 0 0 0 code_hi vtap1 vdd1 0 tapmux
xbias1 vdd1 0 ib1 ok1 bias
xcomp1 vdd1 0 ib1 vtap1 ref1 0 vdd1 0 vdd1 vdd1 0 0 vdd1 0 dec1 comparator

* autozero configuration with the feedback closed and both bottom plates at vref
vsup2 vdd2_src 0 {vdd}
rsup2 vdd2_src vdd2 10
vref2 ref2_src 0 dc {vref} ac 1
rref2 ref2_src ref2 1k
xbias2 vdd2 0 ib2 ok2 bias
xcomp2 vdd2 0 ib2 ref2 ref2 vdd2 0 vdd2 0 0 vdd2 0 vdd2 0 dec2 comparator
* voltage across each capacitor, whose charge is frozen when phi1e opens
eacrossp acrossp 0 xcomp2.gp xcomp2.bp 1
eacrossm acrossm 0 xcomp2.gm xcomp2.bm 1

* latch firing with equal inputs, held at its balance point
* The inputs sit at the preamp's output common mode, which the control block
* copies from the compare configuration before the noise run.
vsup3 vdd3_src 0 {vdd}
rsup3 vdd3_src vdd3 10
vcm3 cm3 0 dc 0.9
vin3 inp3 cm3 dc 0 ac 1
ein3 inm3 cm3 inp3 cm3 -1
xlat3 vdd3 0 inp3 inm3 vdd3 dec3 latch

.control
set num_threads=1
op
let output_cm = (v(xcomp1.op) + v(xcomp1.om)) / 2
alter vcm3 dc = $&output_cm

* compare-phase gain from the tap
ac dec 20 1k 1g
let hdiff = v(xcomp1.op) - v(xcomp1.om)
let htap = v(vtap1)
let gain_tap = mag(hdiff / htap)
let gain_dc = gain_tap[0]
if gain_dc < 1
  echo "compare configuration has no gain"
  quit 1
end
set gain_text = $&gain_dc

* compare phase, divider, switches and preamp at the output
noise v(xcomp1.op, xcomp1.om) vrail1 dec 20 1k 1g
let compare_out = onoise_total
let compare_uv = 1e6 * compare_out / $gain_text
set compare_text = $&compare_uv

* autozero phase, what the capacitors hold
noise v(acrossp, acrossm) vref2 dec 20 1k 10g
let autozero_uv = 1e6 * onoise_total
set autozero_text = $&autozero_uv

* latch at its balance point, referred to its input up to 500 MHz
* The bandwidth stands for an integration of about 1 ns before regeneration.
noise v(xlat3.outp, xlat3.outm) vin3 dec 20 1k 500meg
let latch_input_uv = 1e6 * inoise_total
set latch_text = $&latch_input_uv

let compare_uv = $compare_text
let autozero_uv = $autozero_text
let latch_input_uv = $latch_text
let gain = $gain_text
let latch_uv = latch_input_uv / gain
let input_noise_uv = sqrt(compare_uv^2 + autozero_uv^2 + latch_uv^2)
echo "gain_tap = $&gain"
echo "compare_uv = $&compare_uv"
echo "autozero_uv = $&autozero_uv"
echo "latch_input_uv = $&latch_input_uv"
echo "latch_uv = $&latch_uv"
echo "input_noise_uv = $&input_noise_uv"
rusage time
.endc
.end
