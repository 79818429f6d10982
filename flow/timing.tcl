foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# the sdc carries the derate, which is set again so that no other value can stand
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_design_area

# every input toggles in one cycle of ten, and the registers follow from the logic
set_power_activity -input -activity 0.1
report_power -digits 4

report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
check_setup -verbose
