# agoria_ctrl on sky130hd

export DESIGN_NAME = agoria_ctrl
export DESIGN_NICKNAME = agoria_ctrl
export PLATFORM = sky130hd

AGORIA_RTL ?= $(DESIGN_DIR)/../rtl
export VERILOG_FILES = $(sort $(wildcard $(AGORIA_RTL)/*.sv))
export AGORIA_SDC = $(DESIGN_DIR)/constraint.sdc
export SDC_FILE = $(AGORIA_SDC)
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Timing repair at both corners
# The stock flow repairs one corner unless both Liberty sets are given.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.0
export HOLD_SLACK_MARGIN = 0.04

# Port budgets from the built tree
# The constraints are read again once the tree exists, so that port delays count from the
# registers' mean clock arrival, and timing is repaired after that.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# Floorplan and placement
# The last met4 strap of the power grid may sit at the core's edge, and its via stack then comes
# within met3 spacing of the pins on that die edge. A 3 um margin keeps the pins clear of it.
export CORE_UTILIZATION = 35
export CORE_MARGIN = 3
export PLACE_DENSITY = 0.55
