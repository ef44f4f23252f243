veedaz trim ladder: every code loaded through the logic into the tap mux
@INCLUDES@

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
cdec vdd 0 100p
vrailsrc rail_src 0 2.970
rrail rail_src vrail @RAIL_SOURCE@
crail vrail 0 100p
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk clk_src clk 1k
* held in reset, where trim_in shows through the logic at once, because
* trim_load takes one word per pulse of three cycles and more
vrst rst_src 0 0
rrst rst_src rst_n 1k
vhigh high 0 {vdd}
@CODES@

xdiv vrail 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 divider
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ code0 code1 code2 code3 code4 vtap vdd 0 tapmux
xctrl vdd 0 clk rst_n 0 high 0 0 0 trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ code0 code1 code2 code3 code4 done error uv ctrl
* the comparator's tap switch as the mux load
ctap vtap 0 60f

.control
set num_threads=1
save v(vtap) v(vrail)
tran 10n @TEND@
@MEASURES@
rusage time
.endc
.end
