# Outsar SAR logic on sky130hd
OUTSAR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = outsar_sar
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(OUTSAR_ROOT)/rtl/outsar_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(OUTSAR_ROOT)/flow/constraint.sdc

# ORFS reads the period from the SDC as if it were in ps: give ABC the real one
export ABC_CLOCK_PERIOD_IN_PS = 62500
export ABC_AREA = 1

# slow and fast corners, as timed by the flow bench
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan, with names that Icarus's SDF reader can take (post_floorplan.tcl)
export POST_FLOORPLAN_TCL = $(OUTSAR_ROOT)/flow/post_floorplan.tcl
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.7

# placement
# Every output drives one small buffer input, so port buffers only add a stage (48 of them drew 1.8 uW).
# Timing-driven placement read a worst slack of -6.1 ns before the clock tree, which the routed logic does
# not show, and buffered the counter's fanout for it, another 4.4 uW.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# clock tree
# One tree on CLK alone, of clkbuf_2. TritonCTS gives each net it builds at least three buffers, so on the
# first gated logic a tree behind every clock gate, with delay buffers to balance them, drew 22 uW at tt
# against 9 uW for this one. The gated nets have at most 23 sinks each and are driven by their gates.
export CTS_ARGS = -clk_nets CLK -repair_clock_nets -dont_use_dummy_load -delay_buffer_derate 0 -no_insertion_delay \
                  -buf_list sky130_fd_sc_hd__clkbuf_2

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
