# ---------------------------------------------------------------------------------------------
# config.mk: ORFS settings for capwidth_seq on sky130hd
# ---------------------------------------------------------------------------------------------

# ---- design ----
export DESIGN_NAME        = capwidth_seq
export DESIGN_NICKNAME    = capwidth_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CAPWIDTH_ROOT)/rtl/capwidth_seq.sv
export SDC_FILE           = $(CAPWIDTH_ROOT)/flow/capwidth_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ----
# The flow repairs every listed corner, so both extremes are given: slow at 1.60 V and -40 C,
# fast at 1.95 V and -40 C (the fastest hold case inside the supply and temperature range).
SC_LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan and repair ----
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT    = 100

# ---- machine ----
export NUM_CORES          = 2

# ---- reports ----
# Each corner's slack is reported by the flow script itself, sourced in the final report step.
export POST_FINAL_REPORT_TCL = $(CAPWIDTH_ROOT)/flow/capwidth_seq.tcl
