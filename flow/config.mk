# ============================================================================
# config.mk   OpenROAD flow settings for lasquen_ctrl
# ============================================================================

LASQUEN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME        = lasquen_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(LASQUEN_ROOT)/rtl/lasquen_ctrl.sv
export SDC_FILE           = $(LASQUEN_ROOT)/flow/lasquen_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The macro runs from 1.62 to 1.98 V over -40 to 85 C. The flow repairs at
# the kit's ss view at 100 C and 1.60 V and at ff at -40 C and 1.95 V. No ff
# view exists above 1.95 V, so the last 30 mV is left to the 5% early derate
# of the SDC. The ss view at -40 C and 1.60 V is slower still for many cells
# (inv_1 by about 20%), so run.py also times the routed block at that view
# and reports the worse of the two ss views as the slow figures. Synthesis
# still maps with the platform's tt view.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
SLOW_COLD_LIB_FILES       = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The block has 17 registers. Its core is sized for the 27 signal pins and
# the power grid's 27 um stripe pitch, not for density.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5 5 55 55
export PLACE_DENSITY      = 0.40
