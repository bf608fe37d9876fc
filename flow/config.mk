FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = chopseq
export DESIGN_NICKNAME = chopseq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/chopseq.sv
export SDC_FILE = $(FLOW_DIR)/chopseq.sdc
export CHOPSEQ_SDC = $(FLOW_DIR)/chopseq.sdc

# synthesis. the state register keeps the encoding of the RTL, since yosys's one-hot recoding
# added five flip-flops for eight states
export ABC_AREA ?= 1
export SYNTH_OPERATIONS_ARGS ?= -extra-map +/choices/han-carlson.v
export SYNTH_ARGS ?= -nofsm

# the cells run from the SoC's 1.8 V digital supply, 1.62 to 1.98 V at -40 to 85 C. the kit has no
# library at those ends, so the nearest ones outside them are taken: ss at 1.60 V for setup and ff
# at 1.95 V for hold, where the early derate covers the last 30 mV. both are the -40 C files,
# because at 1.60 V this block is slower cold than at 100 C (temperature inversion)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN ?= 0.1

# floorplan and placement. the stock port buffer is clkdlybuf4s15_1, which took 1,090 um2 for the
# 109 switching ports
export BUFFER_PORTS_ARGS ?= -buffer_cell sky130_fd_sc_hd__buf_1
export CORE_UTILIZATION ?= 68
export PLACE_DENSITY ?= 0.85

# timing repair after the tree runs in the hook, once the port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export OR_SEED = 1
