export DESIGN_NAME = encoder
export PLATFORM = ihp-sg13g2

ENCODER_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(ENCODER_FLOW)/../rtl/encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ENCODER_FLOW)/encoder.sdc

# the SDC is read again after the tree is built, when SDC_FILE is unset
export ENCODER_SDC = $(ENCODER_FLOW)/encoder.sdc
export ENCODER_INPUT_DELAYS = $(ENCODER_FLOW)/input_delays.tcl

# both corners repaired, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan, sparse because the detailed router takes twice as long at 35% and 0.6
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(ENCODER_FLOW)/tracks.tcl

# clock tree and repair
# the Liberty fanout limit of 8 binds the clock tree too, so clusters stay at 8 sinks
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ENCODER_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(ENCODER_FLOW)/fastroute.tcl

# no decap cells in the fill, which is placed after detailed routing and
# leaves violations beside them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
