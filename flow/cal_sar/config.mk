export DESIGN_NAME = cal_sar
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/cal_sar.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# CORNERS
# Every step reads both corners, and timing repair works on both rather than on the typical library.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of at least 100 um with 20 um around it.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# PORT BUFFERS
export POST_GLOBAL_PLACE_TCL = $(DESIGN_DIR)/output_buffers.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks are off the cells' grid. These are on it, with a layer adjustment of 0.3.
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
