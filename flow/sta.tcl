read_db $::env(ENCODER_ODB)
read_liberty $::env(ENCODER_LIBERTY)
set ::clock_tree_built 1
source $::env(ENCODER_SDC)
read_spef $::env(ENCODER_SPEF)

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $::env(ENCODER_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 >> $::env(ENCODER_REPORT)

# rst_n has no input delay on purpose, so that check is left out
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "setup_slack [format %.4f [sta::worst_slack -max]]"
puts "hold_slack [format %.4f [sta::worst_slack -min]]"
