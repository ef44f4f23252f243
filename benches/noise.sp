veedaz input-referred noise estimate from .noise in the autozero and compare configurations

* compare configuration with the tap on Cp, vref on Cm and the feedback open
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
xcp1 gp1 bp1 0 azcap
xcm1 gm1 bm1 0 azcap
xsw_tap1 vtap1 bp1 vdd1 0 vdd1 0 switch
xsw_refp1 ref1 bp1 0 vdd1 vdd1 0 switch
xsw_cmp1 ref1 bm1 vdd1 0 vdd1 0 switch
xsw_refm1 ref1 bm1 0 vdd1 vdd1 0 switch
xsw_fbp1 om1 gp1 0 vdd1 vdd1 0 switch
xsw_fbm1 op1 gm1 0 vdd1 vdd1 0 switch
* the held inputs take their dc level from the outputs, as after autozero
lholdp om1 gp1 1e12
lholdm op1 gm1 1e12
xpre1 vdd1 0 ib1 gp1 gm1 op1 om1 0 vdd1 cm1 cm1 preamp
xlat1 vdd1 0 op1 om1 0 dec1 latch

* autozero configuration with the feedback closed and both bottom plates at vref
vsup2 vdd2_src 0 {vdd}
rsup2 vdd2_src vdd2 10
vref2 ref2_src 0 dc {vref} ac 1
rref2 ref2_src ref2 1k
xbias2 vdd2 0 ib2 ok2 bias
xcp2 gp2 bp2 0 azcap
xcm2 gm2 bm2 0 azcap
xsw_tap2 ref2 bp2 0 vdd2 vdd2 0 switch
xsw_refp2 ref2 bp2 vdd2 0 vdd2 0 switch
xsw_cmp2 ref2 bm2 0 vdd2 vdd2 0 switch
xsw_refm2 ref2 bm2 vdd2 0 vdd2 0 switch
xsw_fbp2 om2 gp2 vdd2 0 vdd2 0 switch
xsw_fbm2 op2 gm2 vdd2 0 vdd2 0 switch
xpre2 vdd2 0 ib2 gp2 gm2 op2 om2 0 vdd2 cm2 cm2 preamp
xlat2 vdd2 0 op2 om2 0 dec2 latch
* voltage across each capacitor, whose charge is frozen when phi1e opens
eacrossp acrossp 0 gp2 bp2 1
eacrossm acrossm 0 gm2 bm2 1

.control
set num_threads=1
* compare-phase gain from the tap
ac dec 20 1k 1g
let hdiff = v(op1) - v(om1)
let htap = v(vtap1)
let gain_tap = mag(hdiff / htap)
let gain_dc = gain_tap[0]
if gain_dc < 1
  echo "compare configuration has no gain"
  quit 1
end
set gain_text = $&gain_dc

* compare phase, divider, switches and preamp at the output
noise v(op1, om1) vrail1 dec 20 1k 1g
let compare_out = onoise_total
let compare_uv = 1e6 * compare_out / $gain_text
set compare_text = $&compare_uv

* autozero phase, what the capacitors hold
noise v(acrossp, acrossm) vref2 dec 20 1k 10g
let autozero_uv = 1e6 * onoise_total

* latch noise is not simulated, so its budget over the preamp gain stands in
let latch_uv = 27

let compare_uv = $compare_text
let input_noise_uv = sqrt(compare_uv^2 + autozero_uv^2 + latch_uv^2)
let gain = $gain_text
echo "gain_tap = $&gain"
echo "compare_uv = $&compare_uv"
echo "autozero_uv = $&autozero_uv"
echo "latch_budget_uv = $&latch_uv"
echo "input_noise_uv = $&input_noise_uv"
rusage time
.endc
.end
