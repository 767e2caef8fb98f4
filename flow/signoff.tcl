# one corner alone: the final layout extracted with the corner's own RC rules, and the constraints with the tree built
set corner $::env(JUNDAC_CORNER)
set results $::env(JUNDAC_RESULTS)
set spef $::env(JUNDAC_SPEF)
set kit $::env(PDK_ROOT)/ihp-sg13g2
set libraries [dict create \
  slow $kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set rules [dict create \
  slow $kit/libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules \
  fast $kit/libs.tech/librelane/openrcx/ihp-sg13g2.min.magic.rules]

# OpenRCX reports a missing rules file and then crashes, so the file is checked first
set rules_file [dict get $rules $corner]
if {![file readable $rules_file]} {
  error "no RC rules for the $corner corner: $rules_file"
}

read_liberty [dict get $libraries $corner]
read_db $results/6_final.odb

define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $rules_file
write_spef $spef
read_spef $spef

set ::clock_tree_built 1
source [file dirname [info script]]/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# set_load in the constraints is only timed right once the extraction is read again
read_spef $spef

puts "corner $corner"
puts "rules $rules_file"
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
