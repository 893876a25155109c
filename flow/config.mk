export DESIGN_NAME     = nutrad_seq
export DESIGN_NICKNAME = nutrad_seq
export PLATFORM        = ihp-sg13g2

# SOURCES
SEQ_FLOW_DIR          := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES   = $(abspath $(SEQ_FLOW_DIR)/../rtl/nutrad_seq.sv)
export SDC_FILE        = $(SEQ_FLOW_DIR)/nutrad_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before the clock tree stage, so post_cts.tcl reads this name.
export SEQ_SDC_FILE    = $(SDC_FILE)

# CORNERS
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY   = 0.65
export IO_CONSTRAINTS  = $(SEQ_FLOW_DIR)/pins.tcl
export MAKE_TRACKS     = $(SEQ_FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(SEQ_FLOW_DIR)/post_cts.tcl

# ROUTE
export FASTROUTE_TCL   = $(SEQ_FLOW_DIR)/fastroute.tcl
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
