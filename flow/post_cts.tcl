# The tree's buffers and nets are named after the clock bit inputs[8], and read_spef finds no instance or
# net by such a name. They are renamed before any later step writes parasitics.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[string match {*inputs\[8\]*} $name]} {
    $inst rename [string map {[ _ ] _} $name]
  }
}
foreach net [$block getNets] {
  set name [$net getName]
  if {[llength [$net getBTerms]] == 0 && [string match {*inputs\[8\]*} $name]} {
    $net rename [string map {[ _ ] _} $name]
  }
}

# port delays now count from the built tree, so the constraints are read again before repair
set ::clock_tree_built 1
source $::env(JUNDAC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
