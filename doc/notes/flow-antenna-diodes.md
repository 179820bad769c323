# Flow: antenna diodes missing from the timed netlist

**What failed.** With the output gate enable and the band weights added to the logic (commit
b8f9374), the flow bench (`signoff sim signoff/illoc.toml flow`) stopped before it printed a slack:
OpenSTA warned `6_final.spef line 31089, net ANTENNA_1 not found`, and the bench fails on any line
it cannot read. The flow itself had finished with no DRC or antenna violation.

**Cause.** Global routing inserted two antenna diodes (sg13g2_antennanp) on the `wdata[0]` and
`wdata[1]` port nets, the first the logic has needed. ORFS writes `6_final.v` without its
physical-only masters, and the diode's LEF class (CORE ANTENNACELL) is one of them, so the diodes
are not in the netlist. The extraction runs on the routed database, which holds them, so the SPEF
names their pins as loads. OpenSTA could not place those pins and would have timed the two nets
without the diodes' 1.1 fF each.

**Fix.** `flow/run.sh` runs `flow/timing_netlist.tcl` in OpenROAD after a whole flow. It reads
`6_final.odb` and writes `6_final_timing.v`, leaving out only masters without a signal pin (fill
and tap cells). `flow/sta.tcl` times that netlist. It differs from `6_final.v` by the two diode
instances, and the SPEF then reads without a warning.

**Figures.** The bench then printed 2.205 ns of setup slack (slow Liberty), 0.086 ns of hold slack
(fast Liberty, the `wdata[0]` port into the enable register) and no violation. The failed run's
layout, timed afterwards with the two new scripts outside the bench, gave the same slacks.
