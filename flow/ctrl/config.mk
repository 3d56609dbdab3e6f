CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)
CTRL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE      = $(CTRL_FLOW_DIR)/constraint.sdc

# corners
# The kit has no library at 1.62 V, 1.98 V or 105 C. At 1.60 V the cells are slower cold than
# hot (7.05 ns of setup slack at -40 C against 7.61 ns at 100 C on the routed block), so ss at
# -40 C is the slow corner. ff at 1.95 V and -40 C gave the least hold slack of the ff libraries.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is set by hand, about 49 um a side, so that the platform grid lays met4 and met5
# straps of both supplies over it. A utilisation target would give too small a core for about
# twenty cells.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.30

export NUM_CORES = 2
