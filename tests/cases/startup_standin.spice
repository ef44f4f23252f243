* ideal bias stand-in whose output current starts with a known delay and time constant
.param current=1u
.param delay=3u
.param tau=0.5u
.param ok_delay=6u
.param dip_start=0
.param dip_stop=0
.param quiescent_ohm=1.8meg

.subckt bias vdd vss ibias bias_ok
bout vdd ibias i = time > delay ? current * (1 - exp(-(time - delay) / tau))
+ * (time > dip_start && time < dip_stop ? 0.8 : 1) : 0
rquiescent vdd vss {quiescent_ohm}
bok bias_ok vss v = v(vdd) * min(max((time - ok_delay) / 20n, 0), 1)
.ends

* the load transistor as a resistor
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
rload d s 100k
.ends
