set ::clock_tree_built 1
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
