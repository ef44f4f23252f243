veedaz tap settling: Cp bottom plate at the latch edge against the settled tap

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/veedaz_analog.spice

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
cdec vdd 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
.param duty=0.5 tight=0
.csparam tight={tight}
.csparam half={vdd / 2}
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n {duty*1u - 2n} 1u)
rclk clk_src clk 1k
vhigh high 0 {vdd}

* rail for tap 16 at +100 mV from vref, then +20, +10, -10, -20 and -100 mV, each
* changed early in a cycle, before the compare phase; near 20 mV the preamp outputs
* move longest before the latch edge, which makes it the worst step
vrailsrc rail_src 0 3.2645
rrail rail_src vrail 100
crail vrail 0 100p

* code 16
xanalog vdd 0 vrail vref clk 0 0 0 0 high dec bias_ok veedaz_analog
cdec_load dec 0 3f
cbias_ok_load bias_ok 0 3f

.control
set num_threads=1
save v(xanalog.vtap) v(xanalog.xcomp.bp) v(clk) v(vref) v(vrail) v(bias_ok)

* the deck's own tolerance, and with tight=1 ten times tighter to show the figure has converged
compose levels values 3.0273 2.9975 2.9381 2.9086 2.6709
let limit = 40u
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
  alter vrailsrc dc = 3.2645

  * bias_ok first, looked at from 10 ns on because a stop at the first time
  * point makes resume start a new run
  delete all
  stop when time = 10n
  tran 1n $&limit

  * the tap's unloaded ratio, from the operating point, where no current flows into vtap
  let ratio = v(xanalog.vtap)[0] / v(vrail)[0]
  if ratio le 0.3 or ratio ge 0.4
    echo "error: tap ratio at the operating point out of range"
    quit 1
  end

  if vecmax(v(bias_ok)) lt half
    delete all
    stop when v(bias_ok) > $&half
    resume
  end
  if vecmax(v(bias_ok)) lt half
    echo "error: bias_ok never rose"
    quit 1
  end

  * latch edges counted from bias_ok, the rail stepped 50 ns after edges 5, 7, 9, 11 and 13,
  * before the compare phase, and the plate read at edges 5, 7, 9, 11, 13 and 15
  let rises = vector(6)
  let step = 0
  let n = 0
  while n < 15
    delete all
    stop when v(clk) < $&half
    resume
    delete all
    stop when v(clk) > $&half
    resume
    let last = length(time) - 1
    let rise_near = time[last]
    let n = n + 1
    if n = 5 or n = 7 or n = 9 or n = 11 or n = 13 or n = 15
      let rises[step] = rise_near
      let step = step + 1
    end
    if n = 5 or n = 7 or n = 9 or n = 11 or n = 13
      let tstep = rise_near + 50n
      delete all
      stop when time = $&tstep
      resume
      let level = levels[step - 1]
      alter vrailsrc dc = $&level
    end
  end
  let tlast = rise_near + 20n
  delete all
  stop when time = $&tlast
  resume
  let last = length(time) - 1
  if time[last] lt tlast - 1n or time[last] ge limit
    echo "error: the clock stopped before edge 15"
    quit 1
  end

  * the settled tap is the unloaded ratio times the rail at the divider's pin
  let worst = 0
  let previous = 0
  let step = 0
  foreach edge 5 7 9 11 13 15
    let rise_from = rises[step] - 10n
    let tedge = -1
    let plate = -1
    let rail = -1
    let reference = -1
    meas tran tedge when v(clk) = $&half rise=1 from=$&rise_from

    * The plate is read 1 ns before the clock edge, because at ff_hot lc starts
    * inside the time step that holds the edge and the latch's kickback would
    * enter the reading.
    let tplate = tedge - 1n
    meas tran plate find v(xanalog.xcomp.bp) at=$&tplate
    meas tran rail find v(vrail) at=$&tplate
    meas tran reference find v(vref) at=$&tedge
    if tedge le previous or plate lt 0 or rail lt 0 or reference lt 0
      echo "error: clock edge $edge or a node voltage not measured"
      quit 1
    end
    let previous = tedge
    let step = step + 1
    let settled = ratio * rail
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
