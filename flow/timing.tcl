# Routed encoder at one corner: LIBERTY, ODB, SPEF, SDC and REPORT come from the environment
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [get_clocks CLKD]
read_spef $::env(SPEF)

report_checks -path_delay max -group_path_count 4 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -violators
check_setup -verbose

set report [open $::env(REPORT) w]
puts $report "liberty $::env(LIBERTY)"
puts $report "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [worst_slack -min]]"
close $report
