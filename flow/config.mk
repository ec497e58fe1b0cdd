FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = aurtide_cal
export DESIGN_NICKNAME = aurtide_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/aurtide_cal.sv)
export SDC_FILE           = $(FLOW_DIR)/aurtide_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The platform ships only the typical Liberty, so the slow and fast views come
# from the PDK's own library folder.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
