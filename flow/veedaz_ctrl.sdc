current_design veedaz_ctrl

# clock
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The duty cycle may lie anywhere from 45 to 55 %, so paths between the two
# edges lose 50 ns of their half period on top of the jitter.
set_clock_uncertainty -setup 50.5 -rise_from clk -fall_to clk
set_clock_uncertainty -setup 50.5 -fall_from clk -rise_to clk

# pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets count from the registers' mean clock arrival once the tree is
# built, and from the clock pin before.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# dec changes once the latch fires after the rising edge of clk, within 3.2 ns
# of lc for 2 mV at ss_cold. 50 ns leaves room for the phase generator and for
# smaller overdrives, and dec is sampled on the falling edge, at least 450 ns
# after the rising one.
set_input_delay {*}$outside -max 50 [get_ports dec]
set_input_delay {*}$outside -min 0 [get_ports dec]

# The production tester moves its pins no earlier than the rising edge of clk
# and has them settled 300 ns after it.
set tester [get_ports {trim_en trim_start trim_load trim_in[*]}]
set_input_delay {*}$outside -max 300 $tester
set_input_delay {*}$outside -min 0 $tester

# rst_n and bias_ok have no clock and meet a synchroniser first. Keep a bound
# so that the first stage still has nearly a whole period to resolve.
set asynchronous [get_ports {rst_n bias_ok}]
set_input_delay {*}$outside 0 $asynchronous
set_max_delay 20 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Every output drives an output driver and leaves the macro for logic clocked
# by the same clk, which is given 200 ns ahead of its next rising edge.
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
