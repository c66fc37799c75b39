export DESIGN_NAME = pitmon_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(DESIGN_CONFIG))
ROOT_DIR := $(abspath $(FLOW_DIR)..)

export VERILOG_FILES = $(ROOT_DIR)/rtl/pitmon_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)pitmon_ctrl.sdc

# the flow unsets SDC_FILE before clock tree synthesis, and post_cts.tcl reads the SDC again
export PITMON_SDC = $(SDC_FILE)
export PITMON_PADDING = $(FLOW_DIR)padding.tcl

# At 1.60 V the ss cells are slower at -40 C than at 100 C (by 10 to 15 % on this block), and at
# 1.95 V the ff cells are fastest at -40 C, so these two bound the channel's 1.62 to 1.98 V and
# -40 to 125 C. The kit has no hd library at 125 C or 1.98 V.
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60

export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)report.tcl
export PRE_DETAIL_PLACE_TCL = $(PITMON_PADDING)
export PRE_CTS_TCL = $(PITMON_PADDING)
export PRE_GLOBAL_ROUTE_TCL = $(PITMON_PADDING)

export OR_SEED = 17
export NUM_CORES = 2
