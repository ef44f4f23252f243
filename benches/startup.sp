bias start-up from a vdd ramp

.param tramp=2u
.csparam tramp={tramp}
* gear, because the trapezoidal rule rings on the stiff supply node
.option method=gear

* supply through the pad and rail resistance
vsup src 0 pwl(0 0 {tramp} {vdd})
rsup src vdd 10
vtot vdd vddc 0

x1 vddc 0 ibias bias_ok bias

* preamp input diode and a logic input
vload ibias nload 0
xload nload nload 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cok bias_ok 0 5f

.control
set num_threads=1
let tstop = tramp + 18u
let tmax = 10n
tran 2n $&tstop 0 $&tmax

let iout = i(vload)
let itot = i(vtot)
let last = length(time) - 1
let vfinal = v(src)[last]
let v90 = 0.9 * vfinal
let vhalf = 0.5 * vfinal
let tavg = tstop - 2u

* a failed meas keeps the old value, so each one is preset and checked
let t_vdd90 = -1
let i_final = -1
let i_total = -1
let t_ok = -1
meas tran t_vdd90 when v(vdd)=$&v90 rise=1
meas tran i_final avg iout from=$&tavg to=$&tstop
meas tran i_total avg itot from=$&tavg to=$&tstop
meas tran t_ok when v(bias_ok)=$&vhalf rise=1
if t_vdd90 < 0 or i_final le 0 or i_total le 0 or t_ok < 0
  echo "error: start-up measurement failed"
  quit 1
end

* the final window's two halves must agree, or i_final is no reference
let tmid = tstop - 1u
let i_early = -1
let i_late = -1
meas tran i_early avg iout from=$&tavg to=$&tmid
meas tran i_late avg iout from=$&tmid to=$&tstop
if i_early le 0 or i_late le 0
  echo "error: start-up measurement failed"
  quit 1
end
let final_drift_pct = 100 * (i_late - i_early) / i_final
if abs(final_drift_pct) gt 0.5
  echo "error: current still moving at the end of the run"
  quit 1
end

* current just before bias_ok rises, clear of its own edge
let t_before = t_ok - 100n
let i_ok = -1
meas tran i_ok avg iout from=$&t_before to=$&t_ok
if i_ok le 0
  echo "error: start-up measurement failed"
  quit 1
end

* last sample outside the 5% band
let outside = abs(iout - i_final) gt 0.05 * i_final
let t_last = vecmax(time * outside)
let settle = t_last - t_vdd90
if settle < 0
  let settle = 0
end

let settle_us = settle * 1e6
let ok_us = (t_ok - t_vdd90) * 1e6
let ok_current_pct = 100 * i_ok / i_final
let ibias_ua = i_final * 1e6
let ibias_total_ua = i_total * 1e6
echo "settle_us = $&settle_us"
echo "ok_us = $&ok_us"
echo "ok_current_pct = $&ok_current_pct"
echo "ibias_ua = $&ibias_ua"
echo "ibias_total_ua = $&ibias_total_ua"
echo "final_drift_pct = $&final_drift_pct"
rusage time
.endc
.end
