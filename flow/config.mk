# =============================================================================
# config.mk   stock OpenROAD flow settings for the pon-trim logic
# =============================================================================
export DESIGN_NAME     = pon_trim_logic
export DESIGN_NICKNAME = pon_trim_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_logic.sv \
                            $(PROJECT_ROOT)/rtl/trim_decoder.sv \
                            $(PROJECT_ROOT)/flow/pon_trim_logic.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
