# illoc_ctrl constraints for the flow and the flow bench
current_design illoc_ctrl

# clk_ref must stay the first period in this file: ORFS hands it to abc.
set clk_period 20.0
set fb_period 5.0
set io_budget 4.0
set divider_budget 2.5

# Clocks
# fb runs fastest during calibration, at N = 8 with the ring near its top. The extracted ring
# tops out near 1257 MHz at ff, so fb reaches about 157 MHz; 200 MHz leaves 27% over that.
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Crossings
# The two clocks are asynchronous. The Gray count must reach the first sampling flop within one
# fb period, so that a sample is never more than one count from a value the counter held.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref] $fb_period
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]
# rst_n enters the fb domain only at its reset synchroniser, which releases on fb's own edges,
# so the path needs a bound and nothing tighter: one fb period past the port's budget.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks fb] [expr {$io_budget + $fb_period}]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks fb]
# The fractional word's shadow is held while its request crosses two fb flops, and run enters fb
# only at its synchroniser, so both need the same bound as the Gray count the other way.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb] $fb_period
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]

# Ports
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set inputs [get_ports {rst_n addr[*] wdata[*] we lo hi}]
set outputs [get_ports {rdata[*] pd band[*] ic[*] rt[*] cal cs[*] oe lock lol cal_fail warn}]
set divider [get_ports {m[*] ph[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_ref fb}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs
set_load 0.01 $divider
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max $io_budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $io_budget $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# The divider takes m and ph at its terminal count, before the next fb edge, so they are timed
# against fb with a budget of half its period for the divider's latch and the wire. In the integer
# mode m comes from a clk_ref register and is held for many fb cycles, as s was, so that path keeps
# the clk_ref budget, and the two clocks' cross paths to the port are cut.
set inside [at_mean_arrival fb]
set_output_delay {*}$inside -max $divider_budget $divider
set_output_delay {*}$inside -min 0.0 $divider
set_output_delay {*}$outside -max $io_budget -add_delay [get_ports {m[*]}]
set_output_delay {*}$outside -min 0.0 -add_delay [get_ports {m[*]}]
set_false_path -from [get_clocks clk_ref] -through [get_ports {m[*]}] -to [get_clocks fb]
set_false_path -from [get_clocks fb] -through [get_ports {m[*]}] -to [get_clocks clk_ref]

# lo and hi come from the window comparators at any phase of clk_ref and enter only at their
# two-flop synchronisers. The port budget still bounds the wire to the first flop, but a hold
# check means nothing for them, so it is cut.
set_false_path -hold -from [get_ports {lo hi}]
