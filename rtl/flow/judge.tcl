# Controller timing at one corner on the routed layout

set results $::env(CTL_FLOW_RESULTS)

# Load the routed netlist and its parasitics
read_liberty $::env(CTL_FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design ldo_controller
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated

# Constrain with the built tree
set ::clock_tree_built 1
source $::env(CTL_FLOW_SDC)

# Report the worst paths and slacks
report_checks -path_delay max -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -digits 4 -fields {slew cap fanout}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
