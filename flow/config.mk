export DESIGN_NAME = osc_counter
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/osc_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# The flow repairs both corners. The ss library (1.60 V, 100 C) lies outside the filter's
# 1.62 V and 85 C, and the ff library at 1.95 V is the kit's fastest, 30 mV under its 1.98 V.
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# fixed seed of the detailed router
export OR_SEED = 1

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
