veedaz tap settling: Cp bottom plate at the latch edge against the settled tap

.include $ROOT/spice/comparator.spice

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
cdec vdd 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
.param duty=0.5 tight=0
.csparam tight={tight} duty={duty}
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n {duty*1u - 2n} 1u)
rclk clk_src clk 1k
vhigh high 0 {vdd}

* rail for tap 16 at +100, +10, -10, -100 and +100 mV from vref, changed in the autozero phase
vrailsrc rail_src 0 pwl(0 3.2645 5.2u 3.2645 5.21u 2.9975 8.2u 2.9975 8.21u 2.9381
+ 11.2u 2.9381 11.21u 2.6709 14.2u 2.6709 14.21u 3.2645)
rrail rail_src vrail 100
crail vrail 0 100p

xdiv vrail 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 divider
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ 0 0 0 0 high vtap vdd 0 tapmux
xbias vdd 0 ibias bias_ok bias
xphase vdd 0 clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc phasegen
xcomp vdd 0 ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec comparator
cdec_load dec 0 5f

.control
set num_threads=1
save v(vtap) v(xcomp.bp) v(clk) v(vdd) v(vref)

* the deck's own tolerance, and with tight=1 ten times tighter to show the figure has converged
let passes = 1 + tight
foreach pass 1 2
  if $pass gt passes
    break
  end
  if $pass = 1
    option reltol=1e-5
  else
    option reltol=1e-6
  end
  tran 1n 18u
  meas tran supply find v(vdd) at=17u
  let half = supply / 2
  let worst = 0
  let previous = 0

  * the settled tap is read at the end of the autozero phase, when vtap is off the capacitor
  foreach edge 5 8 11 14 17
    let tedge = -1
    let plate = -1
    let settled = -1
    let reference = -1
    meas tran tedge when v(clk) = $&half rise=$edge
    let tsettled = tedge - (1 - duty) * 1u - 20n
    meas tran plate find v(xcomp.bp) at=$&tedge
    meas tran settled find v(vtap) at=$&tsettled
    meas tran reference find v(vref) at=$&tedge
    if tedge le previous or plate lt 0 or settled lt 0 or reference lt 0
      echo "error: clock edge $edge or a node voltage not measured"
      quit 1
    end
    let previous = tedge
    let error_uv = 1e6 * (plate - settled)
    let step_mv = 1000 * (settled - reference)
    echo "pass $pass, edge $edge: tap step $&step_mv mV, bottom plate error $&error_uv uV"
    if abs(error_uv) gt worst
      let worst = abs(error_uv)
    end
  end
  let worst_mv = worst / 1000
  set error_$pass = $&worst_mv
end

let error_mv = $error_1
echo "error_mv = $&error_mv"
if tight
  let error_tight_mv = $error_2
  let tolerance_shift_mv = abs(error_tight_mv - error_mv)
  echo "reltol 1e-5 and 1e-6"
  echo "error_tight_mv = $&error_tight_mv"
  echo "tolerance_shift_mv = $&tolerance_shift_mv"
end
rusage time
.endc
.end
