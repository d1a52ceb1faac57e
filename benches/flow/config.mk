export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAR_SOURCE)
export SDC_FILE = $(SAR_SDC)
export SYNTH_HDL_FRONTEND = slang
# the 2 ns budget of the outputs, as the SDC's periods are those of the loop
export ABC_CLOCK_PERIOD_IN_PS = 2000

# every module stays whole, so the pointer gating stays ahead of each decode and the
# sequencers' instances keep their names through the flat flow
export SYNTH_HIERARCHICAL = 1

# timing at both ends, repaired after the tree with the constraints read again
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_FLOW_DIR)/post_cts.tcl

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no insertion delay: balancing the tree against the decode's latency took over 300 delay
# buffers with the earlier register, more than the block can place
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -no_insertion_delay
export PRE_CTS_TCL = $(SAR_FLOW_DIR)/pre_cts.tcl

# inputs only: each output drives one input inverter and its wire (5 fF), which the decode
# gates drive without a buffer that would switch with every way enable
export BUFFER_PORTS_ARGS = -inputs

# tracks on the cells' grid, and no decap cells among the fillers
export MAKE_TRACKS = $(SAR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# floorplan
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.55
