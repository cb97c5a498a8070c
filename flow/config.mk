# ----------------------------------------------------------------------------
# config.mk    stock-flow settings for strobe_ctrl on ihp-sg13g2
# ----------------------------------------------------------------------------

export DESIGN_NAME             = strobe_ctrl
export DESIGN_NICKNAME         = strobe_ctrl
export PLATFORM                = ihp-sg13g2

export DLL_FLOW_DIR           := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES           = $(DLL_FLOW_DIR)../rtl/dll_ctrl.sv \
                                 $(DLL_FLOW_DIR)../rtl/lane_ctrl.sv \
                                 $(DLL_FLOW_DIR)../rtl/strobe_ctrl.sv
export SDC_FILE                = $(DLL_FLOW_DIR)strobe_ctrl.sdc

# Synthesis
export SYNTH_HDL_FRONTEND      = slang
export POST_SYNTH_TCL          = $(DLL_FLOW_DIR)flat_names.tcl
export ABC_CLOCK_PERIOD_IN_PS  = 15000

# Corners
export CORNERS                 = slow fast
export HOLD_SLACK_MARGIN       = 0.1

# The pd_late cone, about 226 endpoints, cannot meet its half-CK budget, and
# repairing every endpoint took about 4 minutes in the floorplan stage alone
export TNS_END_PERCENT         = 5
export SKIP_LAST_GASP          = 1

# Floorplan: the power ring needs a core of at least 100 um inside a 20 um margin
export DIE_AREA                = 0 0 420 420
export CORE_AREA               = 20 20 400 400
export MAKE_TRACKS             = $(DLL_FLOW_DIR)make_tracks.tcl

# Placement
export PLACE_DENSITY           = 0.60

# Clock tree: the kit's fanout limit of 8 binds the tree too. At 100 um
# between buffers, a gated tree whose flops spread along a die edge took a
# third buffer level and its code ports missed the CK cycle.
export CTS_CLUSTER_SIZE        = 8
export CTS_BUF_DISTANCE        = 300

# Left to itself the tree builder used sg13g2_buf_16 for clusters of eight
# flops, and the tree took 41 % of the logic power
export CTS_BUF_LIST            = sg13g2_buf_2 sg13g2_buf_4

# Routing. Repair after global routing gains nothing on the pd_late cone, and
# its incremental reroute stopped on congestion (GRT-0116) at 36 % usage
export FASTROUTE_TCL           = $(DLL_FLOW_DIR)fastroute.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export OR_SEED                 = 42

# Fill without decap cells
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES              ?= 2
