# Outsar SAR logic on sky130hd
OUTSAR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = outsar_sar
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(OUTSAR_ROOT)/rtl/outsar_sar.sv
export SYNTH_HDL_FRONTEND = slang
# Icarus's SDF reader splits every port path at a dot, escaped or not, so flattened names take an underscore
export SYNTH_HIER_SEPARATOR = _
export SDC_FILE           = $(OUTSAR_ROOT)/flow/constraint.sdc

# ORFS reads the period from the SDC as if it were in ps: give ABC the real one
export ABC_CLOCK_PERIOD_IN_PS = 62500
export ABC_AREA = 1

# slow and fast corners, as timed by the flow bench
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.7

# clock tree: the stock clkbuf_16 tree drew about 39 uW at tt, as much as every flop's clock pin together,
# and its dummy load cell (a bufinv_16) another 4 uW
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_4

# timing repair after the tree, with the SDC read again (post_cts.tcl)
# margins over the SDC's, for the routed parasitics the estimates miss
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(OUTSAR_ROOT)/flow/post_cts.tcl
export OUTSAR_SDC             = $(SDC_FILE)

# RST_N gates CMPCLK ahead of the -reference_pin of CMPP and CMPN, a case where report_checks -from is known
# not to end, so the flow's own timing reports are skipped (flow.tcl times the result)
export SKIP_REPORT_METRICS = 1

export NUM_CORES ?= 2
