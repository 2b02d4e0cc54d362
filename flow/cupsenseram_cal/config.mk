export DESIGN_NAME = cupsenseram_cal
export PLATFORM    = sky130hd

# Paths count from this folder, so a copy of the project runs its own files.
CAL_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
CAL_PROJECT    := $(abspath $(CAL_DESIGN_DIR)/../..)

export VERILOG_FILES      = $(CAL_PROJECT)/rtl/cupsenseram_cal.sv
export SDC_FILE           = $(CAL_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# TIMING CORNERS
# Slow is below the macro's 1.62 V and above its 70 C, fast above 1.98 V
# and below 0 C, so both bound the supply and temperature range.
CAL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CAL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CAL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
