LEED_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LEED_ROOT := $(abspath $(LEED_FLOW)/..)
LEED_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = leed_logic
export DESIGN_NICKNAME = leed_logic
export PLATFORM = sky130hd
export NUM_CORES ?= 3

export VERILOG_FILES = $(LEED_ROOT)/rtl/leed_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LEED_FLOW)/leed_logic.sdc

# CORNERS
# Timing is repaired at both corners. Slow is the slowest library at a supply below our 1.7 V
# minimum, and fast the fastest above our 1.9 V maximum.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LEED_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LEED_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 130 130
export CORE_AREA = 10 10 120 120
export PLACE_DENSITY = 0.60

# LEGALISATION
# The tie cell for reset_sync[0] breaks npc.2 beside some cells, so it is padded by one site
# on each side before every detailed placement.
export PRE_DETAIL_PLACE_TCL = $(LEED_FLOW)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LEED_FLOW)/tie_padding.tcl
export PRE_CTS_TCL = $(LEED_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LEED_FLOW)/tie_padding.tcl

# CLOCK TREE
# The port budgets count from the tree's mean arrival, so the SDC is read again once the tree
# is built and timing is repaired only after that. SDC_FILE is cleared before this stage.
export LEED_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LEED_FLOW)/post_cts.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(LEED_FLOW)/corner_slack.tcl
