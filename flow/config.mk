PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = channel_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,$(file < $(PROJECT_DIR)/rtl/sources.txt))
export SDC_FILE = $(PROJECT_DIR)/flow/channel_control.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the flow repairs hold on its own estimate, so it keeps 0.1 ns in hand for the extracted corners
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
