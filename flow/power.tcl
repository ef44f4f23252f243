set results $::env(VEEDAZ_RESULTS)
set library sky130_fd_sc_hd__tt_025C_1v80
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$library.lib
read_db $results/6_final.odb

# The SDC sets loads that the SPEF overrides only when read after it.
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(VEEDAZ_SDC)
read_spef $results/6_final.spef

# A trim search changes phase every cycle and one or two bits of trial and
# code every second cycle, about 3 of some 30 registers. Every net but the
# clock is given a tenth of a transition per cycle to match. In normal
# operation only dec and uv move, when the rail crosses the trip, so this
# figure is an upper bound for it.
set activity 0.1
set_power_activity -global -activity $activity -duty 0.5

set report [open $::env(VEEDAZ_POWER) w]
puts $report "library $library"
puts $report "activity $activity"
close $report
report_power -digits 4 >> $::env(VEEDAZ_POWER)
