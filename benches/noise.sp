veedaz input-referred noise estimate from .noise in the autozero and compare configurations

@INCLUDES@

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

* drawn latch at the start of its integration phase
* Its input gates are cut from the preamp outputs and sit at the preamp's
* output common mode, which the control block copies from the compare
* configuration before the noise run. lc is high, and inductors hold the
* outputs and the input pair's drains at vdd, as just after precharge, so
* the pair is in saturation and the regenerative pair is still off. Above
* 1 kHz the inductors are open and the drains integrate the pair's current.
vsup3 vdd3_src 0 {vdd}
rsup3 vdd3_src vdd3 10
vref3 ref3 0 {vref}
vcm3 cm3 0 dc 0.9
vin3 inp3 cm3 dc 0 ac 1
ein3 inm3 cm3 inp3 cm3 -1
xbias3 vdd3 0 ib3 ok3 bias
xcomp3 vdd3 0 ib3 ref3 ref3 0 vdd3 0 vdd3 vdd3 0 0 vdd3 vdd3 dec3
+ op3 om3 latp3 latm3 latxm3 latxp3 inp3 inm3 comparator_latch
cdec3 dec3 0 5f
lprep3 latp3 vdd3 1e6
lprem3 latm3 vdd3 1e6
lprexm3 latxm3 vdd3 1e6
lprexp3 latxp3 vdd3 1e6

* one autozero capacitor with its bottom plate grounded, for kT/C
vcap4 top4 0 dc 0 ac 1
xcap4 top4 0 0 azcap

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
let cap_now = mag(i(vcap4)[0]) / (2 * pi * frequency[0])
set cap_text = $&cap_now

* compare phase, divider, switches and preamp at the output
noise v(xcomp1.op, xcomp1.om) vrail1 dec 20 1k 1g 1
let compare_out = onoise_total
* spectra of every device for the autozero weighting, one plot back
setplot previous
set filetype = binary
write compare_noise.raw
setplot next
let compare_uv = 1e6 * compare_out / $gain_text
set compare_text = $&compare_uv

* autozero phase, what the capacitors hold
noise v(acrossp, acrossm) vref2 dec 20 1k 10g
let autozero_uv = 1e6 * onoise_total
setplot previous
wrdata autozero_spectrum.txt onoise_spectrum
setplot next
set autozero_text = $&autozero_uv

* latch at the start of integration, referred to its input up to 500 MHz
* The bandwidth stands for an integration of about 1 ns before regeneration.
noise v(latxm3, latxp3) vin3 dec 20 1k 500meg
* vin3 drives each input by half the differential voltage
let latch_input_uv = 2e6 * inoise_total
set latch_text = $&latch_input_uv

let compare_uv = $compare_text
let autozero_uv = $autozero_text
let latch_input_uv = $latch_text
let gain = $gain_text
let latch_uv = latch_input_uv / gain
let capacitance_pf = 1e12 * $cap_text
let input_noise_uv = sqrt(compare_uv^2 + autozero_uv^2 + latch_uv^2)
echo "gain_tap = $&gain"
echo "capacitance_pf = $&capacitance_pf"
echo "compare_uv = $&compare_uv"
echo "autozero_uv = $&autozero_uv"
echo "latch_input_uv = $&latch_input_uv"
echo "latch_uv = $&latch_uv"
echo "input_noise_uv = $&input_noise_uv"
rusage time
.endc
.end
