veedaz trim ladder: every code loaded through the logic into the tap mux
@INCLUDES@

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
cdec vdd 0 100p
vrailsrc rail_src 0 2.970
rrail rail_src vrail @RAIL_SOURCE@
crail vrail 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
* One clock edge clears the logic's reset synchroniser, which starts unknown
* in Icarus. The clock then stays high, so the comparator rests in the compare
* phase after its timing stage, where vtap only charges the plate, as in a DC sweep.
vclk clk_src 0 pwl(0 0 0.3u 0 0.302u {vdd})
rclk clk_src clk 1k
* held in reset, where trim_in shows through the logic at once
vrst rst_src 0 0
rrst rst_src rst_n 1k
@CODES@

xdut vdd 0 vrail vref clk rst_n 0 0 0 trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ code0 code1 code2 code3 code4 done error uv veedaz
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
cdone done 0 5f
cerror error 0 5f
cuv uv 0 5f

.control
set num_threads=1
save v(xdut.xanalog.vtap) v(vrail)
* the quiet circuit steps so far at reltol=1e-4 that the taps scatter by up to
* 7 uV a code, so the ladder tightens it
option reltol=1e-5
tran 10n @TEND@
@MEASURES@
rusage time
.endc
.end
