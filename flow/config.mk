# quadclk_ctl on asap7 through the stock flow, run by flow/run.sh
export PROJECT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)

export PLATFORM    = asap7
export DESIGN_NAME = quadclk_ctl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_FLOW)/constraint.sdc

# Synthesis maps to the slow library. The platform's default is the fast one.
export CORNER = WC

# every OpenROAD step times and repairs both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 35
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.50

# One site of space beside every cell. Abutting cells crowd each other's pin
# access on M1 and M2, and pin access over rows of abutting cells took three
# times as long.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl

export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 20

# The port budgets follow the tree, so the constraints are read again once it
# is built and timing is repaired there (flow/post_cts.tcl). The stock flow
# unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export QUADCLK_SDC            = $(SDC_FILE)
export PRE_CTS_TCL            = $(PROJECT_FLOW)/pre_cts.tcl
export POST_CTS_TCL           = $(PROJECT_FLOW)/post_cts.tcl

# Port buffers and the root buffer stay out of this list: the tree builder
# skips a clock net that already carries one of its own buffer cells.
export CTS_BUF_LIST = BUFx10_ASAP7_75t_R BUFx16f_ASAP7_75t_R

# Nothing reads the stage metrics or the IR drop of the final report, and they
# cost about a tenth of the flow's CPU time.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =

# the final report ends ahead of the layout images
export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW)/final_report_end.tcl

# The router's own pin access repeats what global routing worked out and left in
# the database, about 110 CPU seconds. These are the stock arguments with that
# pass left out. The platform has no antenna diode, so the router never runs a
# second time on new cells that would need their own access points.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# With no diode to insert, antenna repair only checks again. The check after
# detailed routing stays.
export SKIP_ANTENNA_REPAIR           = 1
export SKIP_ANTENNA_REPAIR_POST_DRT  = 1
