set results $::env(RESULTS)

read_liberty $::env(LIB_FILE)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# DERATE AND REPORTS
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(CORNER)"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
