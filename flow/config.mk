# illoc_ctrl on ihp-sg13g2, run by flow/run.sh
ILLOC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
ILLOC_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = illoc_ctrl
export PLATFORM = ihp-sg13g2

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(ILLOC_ROOT)/rtl/, \
    illoc_ctrl.sv illoc_fb_counter.sv illoc_count_window.sv illoc_lock_detect.sv illoc_trim.sv \
    illoc_window_trip.sv illoc_frac.sv illoc_mash.sv)
export VERILOG_INCLUDE_DIRS = $(ILLOC_ROOT)/rtl
export SDC_FILE = $(ILLOC_ROOT)/flow/illoc_ctrl.sdc
export ILLOC_SDC = $(SDC_FILE)

# Corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ILLOC_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(ILLOC_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(ILLOC_ROOT)/flow/make_tracks.tcl

# Pins on the top and bottom edges only. The Metal1 rails run out to the left and right edges,
# and a pin placed next to one there cost the router a dozen extra passes to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Clock tree: the Liberty's fanout limit of 8 holds on the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, on propagated clocks and the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ILLOC_ROOT)/flow/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(ILLOC_ROOT)/flow/fastroute.tcl
export OR_SEED = 1

# Decaps left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
