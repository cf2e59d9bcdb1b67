# Controller flow configuration for sky130hd

export DESIGN_NAME = ldo_controller
export DESIGN_NICKNAME = ldo_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTL_FLOW_ROOT)/rtl/ldo_controller.sv
export SDC_FILE = $(CTL_FLOW_ROOT)/rtl/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
# Placement is by wirelength: the timing-driven mode rebuffers toward the
# 1.0 ns period, which ss cannot reach (post_cts.tcl).
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY ?= 0.70
export GPL_TIMING_DRIVEN = 0

# Time at both corners
CTL_FLOW_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(1).lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(call CTL_FLOW_LIB,ss_n40C_1v60)
export FAST_LIB_FILES = $(call CTL_FLOW_LIB,ff_n40C_1v95)

# Keep the hand-placed cells
# The RTL places and sizes every cell, so pre_floorplan.tcl marks them all
# as not to be touched until the tree builder (pre_cts.tcl), post_cts.tcl
# takes the tree builder's buffers out again, and the repairs after the tree
# and the global route are skipped (post_cts.tcl says why).
export PRE_FLOORPLAN_TCL = $(CTL_FLOW_ROOT)/rtl/flow/pre_floorplan.tcl
export PRE_CTS_TCL = $(CTL_FLOW_ROOT)/rtl/flow/pre_cts.tcl
export POST_CTS_TCL = $(CTL_FLOW_ROOT)/rtl/flow/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export CTL_FLOW_SDC = $(SDC_FILE)

# Pin the detailed router's seed to its default
export OR_SEED = -1

# Keep the gate names that the SDC's exceptions use
export SKIP_GATE_CLONING = 1
