# Controller timing at one corner

# Load the routed controller with one Liberty and its parasitics
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Read the project's constraints with the tree built
set ::clock_tree_built 1
source $::env(FLOW_SDC)

# Derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Count the checked paths and report the worst of each kind
set setup_paths [llength [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1]]
set hold_paths [llength [find_timing_paths -path_delay min -group_path_count 1000 -endpoint_path_count 1]]
puts "setup_paths = $setup_paths"
puts "hold_paths = $hold_paths"
puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
report_checks -path_delay min_max -format full_clock_expanded -digits 3
