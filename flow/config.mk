# =============================================================================
#  config.mk      felpre_ctrl in the stock OpenROAD flow on sky130hd
# =============================================================================
export DESIGN_NAME     = felpre_ctrl
export DESIGN_NICKNAME = felpre_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/felpre_ctrl.sv
export SDC_FILE            = $(PROJECT_ROOT)/flow/felpre_ctrl.sdc
export SYNTH_HDL_FRONTEND  = slang

# slow and fast corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# setup and hold paths of each corner, in the final report
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl

# floorplan
export DIE_AREA        = 0 0 80 80
export CORE_AREA       = 10 10 70 70
export PLACE_DENSITY   = 0.50

# repair
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
