# ------------------------------------------------------------------------------
# config.mk    phase sequencer set-up for the stock OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = phase_sequencer
export DESIGN_NICKNAME    = phase_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/phase_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit's views nearest the 1.62 and 1.98 V ends of the supply, each at the
# temperature extreme that binds. At 1.60 V the cold view is the slower one
# (temperature inversion). At 1.95 V the hot view is taken because the removal
# check of rst_n, the one path that needs hold repair, is tighter there, where
# the clock tree and the removal time are longer.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The stock grid puts its met4 and met5 straps 27 um apart, 13.6 um from the
# core's edge, so the core is made about 50 um square to carry at least two of
# each. Its corners lie on the site grid (0.46 by 2.72 um).

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.06 5.44 54.74 54.4

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# The flow's own make lvs fails as installed and is not run.

export NUM_CORES = 2
