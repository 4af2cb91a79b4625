# ------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the calibration logic
# ------------------------------------------------------------------------
# benches/flow.tcl copies this file, the SDC and the RTL into one folder
# and names this file as DESIGN_CONFIG, so the sources are found beside it.
SOURCE_DIR := $(dir $(DESIGN_CONFIG))

# ---------------------------------------------------------------- design
export DESIGN_NAME     = sibpipe_cal
export DESIGN_NICKNAME = sibpipe_cal
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SOURCE_DIR)sibpipe_cal.sv
export SDC_FILE      = $(SOURCE_DIR)constraint.sdc

# Yosys's own abc pass is slow on the two multipliers
export SYNTH_ARGS = -noabc

# ---------------------------------------------------------------- corners
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# Two threads, as the machine is shared with the converter's simulations
export NUM_CORES ?= 2

# ---------------------------------------------------------------- repair
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.50
