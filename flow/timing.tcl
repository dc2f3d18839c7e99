# Worst slack of the routed decimator at one corner

read_db $::env(SORBIT_ODB)
read_liberty $::env(SORBIT_LIB)
read_spef $::env(SORBIT_SPEF)

# Read the constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(SORBIT_SDC)

# List unconstrained endpoints, loops and missing clocks
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Report the worst setup and hold slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "timing report complete"
