# ----------------------------------------------------------------------------
# config.mk: OpenROAD-flow-scripts settings for sar_ctrl
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = sar_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sar_ctrl.sdc
export CTRL_SDC           = $(SDC_FILE)

# At 1.6 MHz area mapping costs no slack and saves switching power.
export ABC_AREA = 1

# ---------------------------------------------------------------- corners
# The kit's Liberty, so that the flow repairs against the views that the
# measurements read.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty limits every net, the clock's too, to a fanout of 8. The smallest
# buffer drives each branch, because the tree takes a sixth of the power.
export CTS_BUF_LIST           = sg13g2_buf_1
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export OR_SEED              = 7

# ---------------------------------------------------------------- run
# The stage reports are skipped, because benches/flow.py times and measures
# the routed design in sessions of its own.
export SKIP_REPORT_METRICS = 1

# signoff counts the flow bench as one run, so every tool gets one thread.
# Yosys, slang and the router's pin access (OpenMP) size their pools from the
# machine, not from NUM_CORES. The final stage's pictures would start a
# render pool of a thread per core, so that stage ends before them.
export NUM_CORES             = 1
export OMP_NUM_THREADS       = 1
export YOSYS_MAX_THREADS     = 1
export SYNTH_SLANG_ARGS      = --threads 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
