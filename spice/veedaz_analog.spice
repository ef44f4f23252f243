* veedaz analog top: divider, tap mux, bias, phase generator and comparator
.subckt veedaz_analog vdd vss vrail vref clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ dec bias_ok

xdiv vrail vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 divider

xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 vtap vdd vss tapmux

xbias vdd vss ibias bias_ok bias
xphase vdd vss clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc phasegen

xcomp vdd vss ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec comparator

* wires between blocks, estimated from the floorplan until the top is drawn
* Floorplan about 300 x 250 um: divider, mux and comparator along the top,
* logic, phase generator and bias along the bottom. Each route is 0.3 um met2
* with vss lines 1 um to either side: 17.5 aF/um2 x 0.3 um of area, 2 x 38 aF/um
* of fringe and about 2 x 15 aF/um to the shield lines, 0.11 fF/um in all.

* mux output to the comparator's vtap pin, 45 um
cw_vtap vtap vss 5f
* reference pin on the analog edge to the comparator, 60 um
cw_vref vref vss 7f
* bias corner to the preamp tail mirror, 130 um
cw_ibias ibias vss 14f
* phase generator to the comparator's switch and latch columns, 140 um each
cw_phi1 phi1 vss 15f
cw_phi1_b phi1_b vss 15f
cw_phi1e phi1e vss 15f
cw_phi1e_b phi1e_b vss 15f
cw_phi2 phi2 vss 15f
cw_phi2_b phi2_b vss 15f
cw_pr pr vss 15f
cw_pr_b pr_b vss 15f
cw_lc lc vss 15f
* clock pin on the logic's edge to the phase generator, 90 um
cw_clk clk vss 10f
* decision to the logic's edge, 180 um
cw_dec dec vss 20f
* bias_ok to the logic's edge, 120 um
cw_bias_ok bias_ok vss 13f
* code lines from the logic's edge to the mux predecode, 130 um each
cw_code0 trim_code0 vss 14f
cw_code1 trim_code1 vss 14f
cw_code2 trim_code2 vss 14f
cw_code3 trim_code3 vss 14f
cw_code4 trim_code4 vss 14f
.ends
