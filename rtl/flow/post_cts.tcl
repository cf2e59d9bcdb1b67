# Repair after the clock tree

# Take out the tree builder's buffers
# The RTL builds the tree from two levels of clock gaters that drive at most
# four sinks each. The tree builder puts two clkbuf_16 in front of every
# gater and flop group and dummy loads beside them, which adds about 1.2 ns
# of latency at ss and moves every hold check on UP by as much.
remove_buffers [get_cells clkbuf_*]
foreach load [get_cells -quiet clkload*] {
  delete_instance $load
}

# Time the built tree
set ::clock_tree_built 1
source $::env(CTL_FLOW_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
