# Controller flow configuration for sky130hd

export DESIGN_NAME = ldo_controller
export DESIGN_NICKNAME = ldo_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTL_FLOW_ROOT)/rtl/ldo_controller.sv
export SDC_FILE = $(CTL_FLOW_ROOT)/rtl/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY ?= 0.70

# Repair at both corners
CTL_FLOW_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(1).lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(call CTL_FLOW_LIB,ss_n40C_1v60)
export FAST_LIB_FILES = $(call CTL_FLOW_LIB,ff_n40C_1v95)
export HOLD_SLACK_MARGIN ?= 0.05
export TNS_END_PERCENT = 100

# Repair after the tree in our own step
# The stock repair after the tree still times an ideal clock, so it is
# skipped and post_cts.tcl repairs with the SDC's propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTL_FLOW_ROOT)/rtl/flow/post_cts.tcl
export CTL_FLOW_SDC = $(SDC_FILE)

# Keep the gate names that the SDC's exceptions use
export SKIP_GATE_CLONING = 1
