# worst slack and electrical rule violations of the routed block at one corner
read_lef $::env(PLATFORM_DIR)/lef/sg13g2_tech.lef
read_lef $::env(PLATFORM_DIR)/lef/sg13g2_stdcell.lef
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(PLATFORM_DIR)/lib/$::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set corner $::env(CORNER)
set out [open $::env(WORK)/trim_reg_$corner.timing w]
puts $out "setup_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $out "hold_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $out "slew = [sta::max_slew_violation_count]"
puts $out "capacitance = [sta::max_capacitance_violation_count]"
puts $out "fanout = [sta::max_fanout_violation_count]"
close $out
