SITUTUNE := $(abspath $(dir $(DESIGN_CONFIG))..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = situtune_cal
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(SITUTUNE)/rtl/situtune_cal.sv
export SDC_FILE           = $(SITUTUNE)/flow/situtune_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slow is the kit's view at 1.60 V and 100 C, beyond the slow corners' 1.62 V and 85 C.
# Fast is its view at 1.95 V and -40 C, the nearest to the fast corner's 1.98 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 100 ps, a margin for the final extraction that the repair does not see.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
