# bq_ctrl on sky130hd: the stock OpenROAD-flow-scripts, run by flow/ctrl_flow.sh, which sets
# BQ_ROOT (the project's root) and WORK_HOME (a work folder outside the tracked files).
export DESIGN_NAME     = bq_ctrl
export DESIGN_NICKNAME = bq_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BQ_ROOT)/rtl/bq_ctrl.sv
export SDC_FILE      = $(BQ_ROOT)/flow/bq_ctrl.sdc
# SDC_FILE is unset after floorplan; the post-tree hook reads the SDC again under this name
export BQ_SDC        = $(BQ_ROOT)/flow/bq_ctrl.sdc
# typedef enum and always_ff: Yosys's built-in SystemVerilog reader
export SYNTH_HDL_FRONTEND = slang

# The flow repairs both Liberty corners, not the typical one alone: slow is ss at -40 C and
# 1.60 V (the slowest sky130_fd_sc_hd view, inv_1 at 38 ps against 31 ps at 100 C: cold is
# slower at this supply; the specification's ss_cold corner is ss, 1.62 V, -40 C); fast is
# ff at 100 C and 1.95 V (inv_1 14.0 ps against 15.2 ps at -40 C; ff_hot is ff, 1.98 V, 105 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# 56 flops and about 190 gates (248 cells routed): at 35 % a square core of 87 um, loosely
# placed so that the router has room (clean in three iterations); three of the platform
# grid's met4 and met5 straps, 27 um apart, cross it each way
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# Hold is repaired to 0.15 ns, above sign-off's 5 % early derate on the shortest paths
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.0

# Clock tree for 56 flops at 500 kHz, where skew costs nothing against 2 us: clkbuf_4 at
# most and no dummy loads (the defaults gave five clkbuf_16 and a bufinv_16 and a bufinv_8 as
# dummy loads, 276 devices switching each clock). The stock arguments otherwise.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -root_buf sky130_fd_sc_hd__clkbuf_4 \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# After the tree the SDC is read again with the clock propagated, then timing is repaired
# (flow/ctrl_post_cts.tcl); the stock post-tree repair is skipped
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BQ_ROOT)/flow/ctrl_post_cts.tcl
# conb_1 padding before each legalisation (npc.2)
export PRE_DETAIL_PLACE_TCL               = $(BQ_ROOT)/flow/ctrl_hooks.tcl
export PRE_CTS_TCL                        = $(BQ_ROOT)/flow/ctrl_hooks.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL   = $(BQ_ROOT)/flow/ctrl_hooks.tcl
export PRE_GLOBAL_ROUTE_TCL               = $(BQ_ROOT)/flow/ctrl_hooks.tcl

export OR_SEED = 7
