set corner $::env(CHOPSEQ_CORNER)

read_db $::env(CHOPSEQ_ODB)
read_liberty $::env(CHOPSEQ_LIBERTY)
read_spef $::env(CHOPSEQ_SPEF)

# constraints with the port budgets at the built tree
set ::clock_tree_built 1
source $::env(CHOPSEQ_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# a set_load after the parasitics is timed wrongly until they are read again
read_spef $::env(CHOPSEQ_SPEF)

# reports
set reports $::env(CHOPSEQ_REPORTS)
check_setup -verbose > $reports/check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $reports/hold_$corner.rpt

puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min]]"
