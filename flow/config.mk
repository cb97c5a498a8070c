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

# Area mapping: the speed script gave 85,300 um2 with 986 buffers, and its
# routed pd_late cone was no faster than the area netlist's
export ABC_AREA                = 1

# Corners
export CORNERS                 = slow fast
export HOLD_SLACK_MARGIN       = 0.1

# Every violating endpoint is repaired, since most code ports miss by a few
# tens of picoseconds before the repair
export TNS_END_PERCENT         = 100
export SKIP_LAST_GASP          = 1

# Floorplan: about 72,000 um2 of cells after repair fill 56 % of the core.
# The power ring needs a 20 um margin.
export DIE_AREA                = 0 0 400 400
export CORE_AREA               = 20 20 380 380
export MAKE_TRACKS             = $(DLL_FLOW_DIR)make_tracks.tcl

# Placement
export PLACE_DENSITY           = 0.65

# Clock tree, given whole because CTS_ARGS replaces the flow's own options.
# The kit's fanout limit of 8 binds the tree too (-sink_clustering_size). At
# 100 um between buffers, a gated tree whose flops spread along a die edge
# took a third buffer level and its code ports missed the CK cycle. Left to
# itself the tree builder used sg13g2_buf_16 for clusters of eight flops, and
# the tree took 41 % of the logic power (-buf_list).
#
# -no_insertion_delay: with the clock gates' trees counted, the builder
# delayed the ungated flops and the gates by up to four buffers to match the
# gated flops. That latency lands on every code port, which has one CK period
# from the clock port, so the gated flops are left later than the rest and
# hold repair covers the skew.
#
# -dont_use_dummy_load: the builder loaded its lighter leaves with 34 idle
# buffers and inverters to even out the skew, which hold repair covers
# anyway, and they cost 0.018 mW at every clk_upd edge.
export CTS_ARGS                = -sink_clustering_enable -repair_clock_nets \
                                 -sink_clustering_size 8 -distance_between_buffers 300 \
                                 -buf_list {sg13g2_buf_2 sg13g2_buf_4} -no_insertion_delay \
                                 -dont_use_dummy_load
export POST_CTS_TCL            = $(DLL_FLOW_DIR)clock_drive.tcl

# Routing. Repair after global routing gains nothing on the pd_late cone, and
# its incremental reroute stopped on congestion (GRT-0116) at 36 % usage
export FASTROUTE_TCL           = $(DLL_FLOW_DIR)fastroute.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export OR_SEED                 = 42

# Fill without decap cells
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES              ?= 2
