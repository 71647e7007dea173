export DESIGN_NAME = liras_digital
export DESIGN_NICKNAME = liras
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = rtl/liras_digital.sv rtl/liras_ctrl.sv rtl/liras_counter.sv
export SDC_FILE = flow/constraint.sdc

# SDC_FILE is unset by the time the post-CTS hook reads the SDC again.
export LIRAS_SDC = $(SDC_FILE)

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# Liberty's fanout limit of 8 binds the tree too. Only the controller's gated clock and the
# code register's clock get a tree. clk reaches eight pins, for which a tree with its
# balancing buffers cost about 6 uW. won and the two counter gates' outputs get none: a
# tree there costs power at every round and skews each gate's latch against its AND gate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -clk_nets {ctrl.gated_clk ctrl.capture_clk}

# Port budgets follow the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl

# The platform's decap cells are left out of the fill, and the fillers go in ahead of the
# detailed router, where they come out clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = flow/pre_route.tcl
