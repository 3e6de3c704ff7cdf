# ============================================================================
# config.mk: sar_ctrl in the stock flow, sky130hd
# ============================================================================
# Read by the flow's Makefile as DESIGN_CONFIG; every path counts from this file's folder.

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SIATHERM_ROOT   := $(abspath $(FLOW_DESIGN_DIR)/..)
SC_HD_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----
export DESIGN_NAME        = sar_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SIATHERM_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synth's own abc pass stays out on sky130hd; the flow's abc maps the logic after it
export SYNTH_ARGS         = -noabc

# ---- corners ----
# The flow repairs one corner unless it is given both.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan ----
export DIE_AREA           = 0 0 90 90
export CORE_AREA          = 10 10 80 80
export PLACE_DENSITY      = 0.50

# ---- repair ----
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
