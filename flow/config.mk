# ------------------------------------------------------------------------
# config.mk   ORFS settings for biavel_ctrl on sky130hd
# ------------------------------------------------------------------------
BIAVEL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
BIAVEL_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = biavel_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(BIAVEL_ROOT)/rtl/biavel_ctrl.sv
export SDC_FILE           = $(BIAVEL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# corners
# The kit has no Liberty at the channel's own 1.71 V, 0 C and 1.89 V, 70 C.
# The pair below brackets that range. At -40 C the ss registers are slower
# than at 100 C, and the ff registers faster.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(BIAVEL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(BIAVEL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The core is fixed at about 55 um square, which carries two met4 and two
# met5 straps of each supply.
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 7.36 8.16 62.56 62.56
export PLACE_DENSITY      = 0.50

# repair and seed
export HOLD_SLACK_MARGIN  = 0.1
export OR_SEED            = 1
