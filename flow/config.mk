export DESIGN_NAME = selkie_vernier_ctrl
export PLATFORM    = sky130hd

PROJECT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES      = $(PROJECT_FLOW)/../rtl/selkie_vernier_ctrl.sv
export SDC_FILE           = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
# Repair and the final reports see both corners, not the platform's typical Liberty alone.
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
