# Worst setup and hold paths of the routed block at each corner, with a 5% derate.
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
foreach corner {slow fast} {
    puts "== setup $corner"
    report_checks -corner $corner -path_delay max -group_path_count 10 -format full_clock_expanded
    puts "== hold $corner"
    report_checks -corner $corner -path_delay min -group_path_count 10 -format full_clock_expanded
}
puts "== end"
