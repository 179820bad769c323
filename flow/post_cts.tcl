# Repair on the built tree
# SDC_FILE is unset at this stage, so the path comes in as ILLOC_SDC.
set ::clock_tree_built 1
source $::env(ILLOC_SDC)
estimate_parasitics -placement
repair_timing_helper

if { [catch { detailed_placement } message] } {
  error "detailed placement after the repair failed: $message"
}
check_placement -verbose
