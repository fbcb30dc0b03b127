export DESIGN_NAME     = gs_sequencer
export DESIGN_NICKNAME = gs_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SEQUENCER_SOURCE)
export SDC_FILE      = $(SEQUENCER_SDC)

# TIMING CORNERS
# Slow at the supply's low end and hot, fast at its high end and cold.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# REPAIR MARGINS
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
