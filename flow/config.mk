FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = kobra_ctrl
export DESIGN_NICKNAME = kobra_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/kobra_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the clock tree step, whose hook reads the SDC under this name
export KOBRA_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The power ring takes 17.5 um around the core, so the core sits 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too. The H-tree's branches on this
# core are short, and only buffers every 40 um keep the root from driving all 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# ROUTING AND FILL
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export OR_SEED = 7

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
