# ------------------------------------------------------------------------
# config.mk: stock flow settings for the read logic
# ------------------------------------------------------------------------

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# ------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------

export PLATFORM           = ihp-sg13g2
export DESIGN_NAME        = rd_logic
export DESIGN_NICKNAME    = rd_logic
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(ROOT)/rtl/,rd_pkg.sv sync_2ff.sv reset_sync.sv rd_fifo.sv rd_burst.sv \
                              rd_sweep.sv rd_train_gate.sv rd_train_coarse.sv rd_train_deskew.sv rd_train_final.sv \
                              rd_train.sv rd_regs.sv rd_logic.sv)
export SDC_FILE           = $(ROOT)/flow/rd_logic.sdc
export ABC_AREA           = 1

# ------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------

export CORE_UTILIZATION   = 55
export PLACE_DENSITY      = 0.65
export GPL_ROUTABILITY_DRIVEN = 0
export MAKE_TRACKS        = $(ROOT)/flow/make_tracks.tcl

# ------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.15

# ------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------

# Liberty's fanout limit of eight binds the clock tree as well
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export FASTROUTE_TCL      = $(ROOT)/flow/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ROOT)/flow/pin_access.tcl
export DETAILED_ROUTE_ARGS  = -min_access_points 1 -drc_report_iter_step 5 -verbose 1
export PRE_DETAIL_ROUTE_TCL = $(ROOT)/flow/detail_route.tcl

# no decap cells among the fillers
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =
export POST_FINAL_REPORT_TCL = $(ROOT)/flow/corners.tcl
