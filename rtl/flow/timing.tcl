read_db $::env(DATABASE)
read_liberty $::env(LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)

set report $::env(REPORT)
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
