# The routed illoc_ctrl at one Liberty corner; benches/flow.py runs it once a corner
set results $::env(ILLOC_RESULTS)
set out $::env(ILLOC_OUT)

read_liberty $::env(ILLOC_LIBERTY)
read_verilog $results/6_final_timing.v
link_design illoc_ctrl
read_spef $results/6_final.spef

set ::clock_tree_built 1
source [file join [file dirname [info script]] illoc_ctrl.sdc]

# The SDC holds the same derate. It is set again so that the figures carry it whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reports
check_setup -verbose > $out/check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/hold.rpt
report_parasitic_annotation -report_unannotated > $out/annotation.rpt

# Drivers left without parasitics that still drive a cell input
proc loads {name} {
  set pin [get_pins -quiet $name]
  if { $pin ne "" } {
    set net [$pin net]
    if { $net eq "NULL" } { return 0 }
  } elseif { [get_ports -quiet $name] ne "" } {
    set net [get_nets -quiet $name]
    if { $net eq "" } { return 0 }
  } else {
    error "the annotation report names $name, which is no pin or port"
  }
  return [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
}

set unannotated 0
set stream [open $out/annotation.rpt]
foreach line [split [read $stream] "\n"] {
  if { [regexp {^ (\S+)$} $line -> name] && [loads $name] > 0 } { incr unannotated }
}
close $stream

puts [format "illoc_sta setup %.4f hold %.4f unannotated %d" [worst_slack -max] [worst_slack -min] $unannotated]
