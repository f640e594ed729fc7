# ---------------------------------------------------------------------------
# config.mk : ORFS design configuration of the ingrot logic
# ---------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME            = ingrot_ctrl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(ROOT_DIR)/rtl/ingrot_ctrl.sv
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/synth_keep.tcl
export SDC_FILE               = $(FLOW_DIR)/ingrot_ctrl.sdc

# The platform reads the period from a literal -period in the SDC, which
# sets it through a variable
export ABC_CLOCK_PERIOD_IN_PS = 4000

# The flow unsets SDC_FILE before the clock tree, so post_cts.tcl reads this name
export INGROT_SDC             = $(FLOW_DIR)/ingrot_ctrl.sdc

# Corners
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES          = $(LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export DIE_AREA               = 0 0 150 150
export CORE_AREA              = 17.76 17.64 132.96 131.04
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl

# Placement
# Only inputs get a port buffer, because an output buffer costs 0.12 ns of
# tco at the slow corner.
export PLACE_DENSITY          = 0.45
export BUFFER_PORTS_ARGS      = -inputs

# Clock tree
# Liberty's fanout limit of 8 binds the clock nets too. A buffer distance of
# 40 um splits the root's 16 leaf buffers over four branch buffers.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 40
export CTS_BUF_LIST           = sg13g2_buf_8 sg13g2_buf_16
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.02
export HOLD_SLACK_MARGIN      = 0.05

# Routing
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# Fill cells only, no decap cells
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
