# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of venrank_logic
# ------------------------------------------------------------------------------
ifndef VENRANK_ROOT
$(error VENRANK_ROOT must name the project's root, as flow/run_flow.py sets it)
endif

export DESIGN_NAME     = venrank_logic
export DESIGN_NICKNAME = venrank_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(VENRANK_ROOT)/rtl/venrank_logic.sv
export SDC_FILE           = $(VENRANK_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Adders stay fast carry trees only without the generic ABC pass.
export SYNTH_ARGS         = -noabc
export SYNTH_HIERARCHICAL = 0

# timing corners
SKY130_HD_LIB       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# repair
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.10

# The kit's *.calibre rules give the extracted capacitance that matches the
# kit. Its *.spef_extractor rules give about half of it.
export RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre

export OR_SEED = 1

# per-corner slack after the final extraction
export POST_FINAL_REPORT_TCL = $(VENRANK_ROOT)/flow/corner_report.tcl
