* autozeroed comparator: preamp, autozero capacitors, switches and latch
.subckt comparator vdd vss ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec

* autozero capacitors, top plate on the preamp inputs, bottom plate on the switches
xcp gp bp vss azcap
xcm gm bm vss azcap

* bottom-plate switches
* Cm sees a phi2 switch to vref as well, so both top plates take the same charge
xsw_tap vtap bp phi2 phi2_b vdd vss switch
xsw_refp vref bp phi1 phi1_b vdd vss switch
xsw_cmp vref bm phi2 phi2_b vdd vss switch
xsw_refm vref bm phi1 phi1_b vdd vss switch

* autozero feedback, opened by phi1e before phi1 falls
* Each is two gates in series with the middle held at vref through phi2,
* because an output at the rail leaks through one open lvt gate into the top
* plate and on through Cp into the tap's 200 kOhm (1.5 mV at ff_hot).
xsw_fbp om gp phi1e phi1e_b vdd vss vref phi2 fbswitch
xsw_fbm op gm phi1e phi1e_b vdd vss vref phi2 fbswitch

xpre vdd vss ibias gp gm op om pr pr_b cm cm preamp
xlat vdd vss op om lc dec latch
.ends
