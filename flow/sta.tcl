read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design rx_controller
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

puts "slack setup [worst_slack -max]"
puts "slack hold [worst_slack -min]"
