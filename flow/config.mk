export DESIGN_NAME     = rx_controller
export DESIGN_NICKNAME = rx_controller
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(NISRX_ROOT)/rtl/rx_controller.sv
export SDC_FILE           = $(NISRX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast library corners, both repaired
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
