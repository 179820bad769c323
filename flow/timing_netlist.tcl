# The routed illoc_ctrl as a netlist for timing, antenna diodes included
# ORFS leaves the diodes out of 6_final.v as physical-only cells, but the extraction puts their pins
# in 6_final.spef, where OpenSTA would then drop those loads. Only masters without a signal pin
# (fill and tap cells) are left out here.
set results $::env(ILLOC_RESULTS)

read_db $results/6_final.odb

set removed {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    set signal 0
    foreach mterm [$master getMTerms] {
      if { [lsearch -exact {POWER GROUND} [$mterm getSigType]] < 0 } { set signal 1 }
    }
    if { !$signal } { lappend removed [$master getName] }
  }
}

write_verilog -remove_cells $removed $results/6_final_timing.v
