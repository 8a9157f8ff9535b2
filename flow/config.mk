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

# SYNTHESIS
# Each module is mapped on its own and flattened after, and Yosys's generic abc pass is left out,
# the settings that have served large sky130hd blocks on this machine kind.
export SYNTH_HIERARCHICAL = 1
export SYNTH_ARGS = -noabc
# The platform maps adders to the kit's half and full adder cells before abc, which then cannot
# restructure them: the engine's visit ran through about 30 of them in series. Left empty, abc maps
# the adders with the rest of the logic (about 8 ns shorter at ss on the engine alone).
export ADDER_MAP_FILE =

# CORNERS
# The slice runs at 1.8 V +-5 % (1.71 to 1.89 V) from -40 to 105 C. The kit has no Liberty at those
# exact points, so each corner takes the nearest view beyond them: ss at 1.60 V and 100 C, whose
# 0.11 V below the lowest supply outweighs the missing 5 C, and ff at 1.95 V and -40 C. Some arcs
# are faster hot than cold at 1.95 V, so ff at 100 C is a third corner, for hold.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast fast_hot
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND PLACEMENT
# Before placement no net is buffered, and the reset nets' thousands of loads put the recovery
# checks tens of ns short, and setup repair at the floorplan ran over ten minutes with the worst
# slack unchanged. The floorplan only drops synthesis's buffers, and repair starts once the cells
# are placed.
export REMOVE_ABC_BUFFERS = 1
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY ?= 0.55
# The IO pins lie on met3 at the die edge. With the stock 1 um margin, a met4 strap that falls at
# the core edge puts its met3 via pads within spacing of the pins, and the router left 66 such
# violations it could not move. Pins and pads are 4 um apart with this margin.
export CORE_MARGIN ?= 4

# TIMING REPAIR
# The SDC counts the host and core port budgets from the mean register arrival, which is known
# only once the tree is built. CTS therefore skips its own repair, and post_cts.tcl reads the SDC
# again and repairs. The SDC path is passed under its own name because SDC_FILE is unset there.
export HOLD_SLACK_MARGIN ?= 0.15
export SETUP_SLACK_MARGIN ?= 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export REEF_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(REEF_ROOT)/flow/post_cts.tcl
# Repair after global routing is left out: the repair after the tree has set the slack, and the
# router's own repair has no bound on its work.
export SKIP_INCREMENTAL_REPAIR = 1

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(REEF_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(REEF_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(REEF_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(REEF_ROOT)/flow/padding.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(REEF_ROOT)/flow/corner_slack.tcl
