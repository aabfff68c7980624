# Trim sequencer on sky130hd

export DESIGN_NAME     = trim_sequencer
export DESIGN_NICKNAME = trim_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/trim_sequencer.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Place the kit's clock-gating cell in both clock gates
export VERILOG_DEFINES = -D ICG_CELL

# Repair at the slow and the fast corner, whose 1.60 V and 1.95 V bracket the
# macro's 1.71 to 1.89 V supply
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
