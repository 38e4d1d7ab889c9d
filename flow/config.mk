export DESIGN_NAME = sar_logic
export PLATFORM    = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc

# the kit's cell layouts: the platform's older copy of clkdlybuf4s15_1 and clkdlybuf4s18_1 breaks licon.8a
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# slow: the view nearest slow_cold (ss, -40 C, 1.62 V), slower than ss at 100 C; fast: the kit's fastest view
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 20
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# timing repair after the tree, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN = 0.1
export SAR_LOGIC_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_tie.tcl

export OR_SEED = 42
