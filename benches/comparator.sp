comparator decisions with the tap 2 mV and 20 mV from vref

.param period=1u t0=100n edge=2n
* phase edges after each clock rise, from the phase generator
.param rise1=39n fall1e=500n fall1=513n rise2=540n fall2=1012n fallpr=590n
* tap minus vref per cycle, in volts; the first two cycles settle the bias
.param d0=20m d1=-20m d2=2m d3=2m d4=-2m d5=-2m d6=20m d7=-20m d8=-2m d9=2m
.csparam period={period} t0={t0}
.csparam d0={d0} d1={d1} d2={d2} d3={d3} d4={d4} d5={d5} d6={d6} d7={d7} d8={d8} d9={d9}

vdd vdd 0 {vdd}
vss vss 0 0

x1 vdd vss ibias tap ref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec comparator

iib vdd ibias 1u
vrs refs 0 {vref}
rref refs ref 1k

* tap steps in the middle of phi1, so the preamp sees it through the next phi2
vts taps 0 pwl(0 {vref+d0}
+ {t0+1*period+250n} {vref+d0} {t0+1*period+250n+edge} {vref+d1}
+ {t0+2*period+250n} {vref+d1} {t0+2*period+250n+edge} {vref+d2}
+ {t0+3*period+250n} {vref+d2} {t0+3*period+250n+edge} {vref+d3}
+ {t0+4*period+250n} {vref+d3} {t0+4*period+250n+edge} {vref+d4}
+ {t0+5*period+250n} {vref+d4} {t0+5*period+250n+edge} {vref+d5}
+ {t0+6*period+250n} {vref+d5} {t0+6*period+250n+edge} {vref+d6}
+ {t0+7*period+250n} {vref+d6} {t0+7*period+250n+edge} {vref+d7}
+ {t0+8*period+250n} {vref+d7} {t0+8*period+250n+edge} {vref+d8}
+ {t0+9*period+250n} {vref+d8} {t0+9*period+250n+edge} {vref+d9})
rtap taps tap 200k

* lc follows the clock, high for the first half of each period
vlc lc 0 pulse(0 {vdd} {t0} {edge} {edge} {period/2-edge} {period})
vp1e phi1e 0 pulse(0 {vdd} {t0+rise1} {edge} {edge} {fall1e-rise1-edge} {period})
vp1eb phi1e_b 0 pulse({vdd} 0 {t0+rise1} {edge} {edge} {fall1e-rise1-edge} {period})
vp1 phi1 0 pulse(0 {vdd} {t0+rise1} {edge} {edge} {fall1-rise1-edge} {period})
vp1b phi1_b 0 pulse({vdd} 0 {t0+rise1} {edge} {edge} {fall1-rise1-edge} {period})
vpr pr 0 pulse(0 {vdd} {t0+fall1} {edge} {edge} {fallpr-fall1-edge} {period})
vprb pr_b 0 pulse({vdd} 0 {t0+fall1} {edge} {edge} {fallpr-fall1-edge} {period})
vp2 phi2 0 pulse(0 {vdd} {t0+rise2} {edge} {edge} {fall2-rise2-edge} {period})
vp2b phi2_b 0 pulse({vdd} 0 {t0+rise2} {edge} {edge} {fall2-rise2-edge} {period})
cdec dec 0 5f

.control
set num_threads=1
let cycles = 10
let tstop = t0 + (cycles + 0.5) * period
tran 1n $&tstop 0 2n

let diffs = vector(10)
let diffs[0] = d0
let diffs[1] = d1
let diffs[2] = d2
let diffs[3] = d3
let diffs[4] = d4
let diffs[5] = d5
let diffs[6] = d6
let diffs[7] = d7
let diffs[8] = d8
let diffs[9] = d9
let high = v(vdd)[0]
let errors = 0

* the tap of cycle k is decided when lc rises at the start of cycle k+1
let k = 2
while k < cycles
  let tread = t0 + (k + 1) * period + 0.4 * period
  let level = -100
  meas tran level find v(dec) at=$&tread
  if level < -10
    echo "error: dec not measured for cycle $&k"
    quit 1
  end
  let want = (diffs[k] gt 0) * high
  if abs(level - want) gt high / 2
    let errors = errors + 1
  end
  let k = k + 1
end

echo "errors = $&errors"
rusage time
.endc
.end
