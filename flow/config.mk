# badc_logic on sky130hd, timed at the slow and fast corners
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = badc_logic
export DESIGN_NICKNAME = badc_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/badc_seq.sv \
                       $(PROJECT_DIR)/rtl/badc_correct.sv \
                       $(PROJECT_DIR)/rtl/badc_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the adder on sky130hd becomes a slow ripple chain
export SYNTH_ARGS = -noabc

# Corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Timing- and routability-driven placement only cost minutes on a block this small
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
