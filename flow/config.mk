export DESIGN_NAME = reef_top
export PLATFORM    = sky130hd

REEF_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk
LANES ?= 16

# SOURCES
# slang reads every file at once and needs the package ahead of its users.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(REEF_ROOT)/rtl/reef_pkg.sv \
  $(filter-out %/reef_pkg.sv,$(sort $(wildcard $(REEF_ROOT)/rtl/*.sv)))
export VERILOG_TOP_PARAMS = LANES $(LANES)
export SDC_FILE = $(REEF_ROOT)/flow/reef_top.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# CORNERS
# The slice runs at 1.8 V +-5 % (1.71 to 1.89 V) from -40 to 105 C. The kit has no Liberty at those
# exact points, so each corner takes the nearest view beyond them: ss at 1.60 V and 100 C, whose
# 0.11 V below the lowest supply outweighs the missing 5 C, and ff at 1.95 V and -40 C.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY ?= 0.55

# TIMING REPAIR
# The SDC counts the host and core port budgets from the mean register arrival, which is known
# only once the tree is built. CTS therefore skips its own repair, and post_cts.tcl reads the SDC
# again and repairs. The SDC path is passed under its own name because SDC_FILE is unset there.
export HOLD_SLACK_MARGIN ?= 0.1
export SETUP_SLACK_MARGIN ?= 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export REEF_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(REEF_ROOT)/flow/post_cts.tcl

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(REEF_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(REEF_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(REEF_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(REEF_ROOT)/flow/padding.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(REEF_ROOT)/flow/corner_slack.tcl
