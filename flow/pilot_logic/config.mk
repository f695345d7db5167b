LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(LOGIC_FLOW_DIR)/../..)
SKY130HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pilot_logic
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(PROJECT_ROOT)/logic/trim_sar.sv \
                       $(PROJECT_ROOT)/logic/channel_sequencer.sv \
                       $(PROJECT_ROOT)/logic/pilot_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
