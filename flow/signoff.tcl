# one corner alone: the final layout, its extraction and the constraints with the tree built
set corner $::env(JUNDAC_CORNER)
set results $::env(JUNDAC_RESULTS)
set libraries [dict create \
  slow $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

read_liberty [dict get $libraries $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source [file dirname [info script]]/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# set_load in the constraints is only timed right once the extraction is read again
read_spef $results/6_final.spef

puts "corner $corner"
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
