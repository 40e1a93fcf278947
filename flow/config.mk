export DESIGN_NAME     = jabfwd_ctrl
export DESIGN_NICKNAME = jabfwd_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(JABFWD_ROOT)/rtl/jabfwd_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(JABFWD_ROOT)/flow/jabfwd_ctrl.sdc
export JABFWD_SDC         = $(SDC_FILE)

# Both library corners, repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50
export MAKE_TRACKS      = $(JABFWD_ROOT)/flow/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the tree too, so leaves take at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree
# The SDC is sourced again once the tree exists, so that port budgets count from the
# registers' mean clock arrival. SDC_FILE is unset by then, hence JABFWD_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(JABFWD_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# Routing
export FASTROUTE_TCL = $(JABFWD_ROOT)/flow/fastroute.tcl

# Filler cells only. The fill comes after detailed routing, and the platform's decap cells are clean
# only when they are placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Two threads: on a machine already busy with the analog benches, more threads mostly spin.
export NUM_CORES ?= 2

export POST_FINAL_REPORT_TCL = $(JABFWD_ROOT)/flow/corners.tcl
