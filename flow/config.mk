# frecon_ctrl on the kit's stock flow

FRECON_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
FRECON_ROOT := $(abspath $(FRECON_FLOW)/..)

export DESIGN_NAME = frecon_ctrl
export DESIGN_NICKNAME = frecon_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FRECON_ROOT)/rtl/frecon_ctrl.sv
export SDC_FILE = $(FRECON_FLOW)/frecon_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
# The stock flow repairs one corner unless it gets both Liberty sets.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty limits fanout to 8, and the tree has to obey it as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid, which slows detailed routing threefold.
export MAKE_TRACKS = $(FRECON_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(FRECON_FLOW)/fastroute.tcl

# Filler
# Decap cells placed as filler break the routing rules, so fill with plain cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report slack per corner once the final parasitics are read
export POST_FINAL_REPORT_TCL = $(FRECON_FLOW)/corner_report.tcl
