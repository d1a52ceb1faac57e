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

# timing at both ends, repaired after the clock-tree step with the constraints read again
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_FLOW_DIR)/post_cts.tcl

# ready and quarter buffered before placement and kept from the resizer with every net that they
# reach through gates, and no clock tree
export PRE_GLOBAL_PLACE_TCL = $(SAR_FLOW_DIR)/pre_place.tcl
export PRE_CTS_TCL = $(SAR_FLOW_DIR)/pre_cts.tcl

# inputs only: each output drives one input inverter and its wire (5 fF), which the decode
# gates drive without a buffer that would switch with every way enable
export BUFFER_PORTS_ARGS = -inputs

# tracks on the cells' grid, and no decap cells among the fillers
export MAKE_TRACKS = $(SAR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# floorplan, dense so that the nets that switch at every bit cycle stay short
export DIE_AREA = 0 0 125 125
export CORE_AREA = 25 25 100 100
export PLACE_DENSITY = 0.75
