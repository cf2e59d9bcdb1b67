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
puts "== worst paths"
report_checks -path_delay max -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -digits 4 -fields {slew cap fanout}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Report the worst flop to mux to flop path
# Only the muxes' neighbour inputs carry it; their selects carry UP and the
# two-period enable.
puts "== register path"
set muxes [get_cells -filter "ref_name =~ sky130_fd_sc_hd__mux2i_*" step*]
set neighbour_pins [get_pins -of_objects $muxes -filter "direction == input && lib_pin_name =~ A*"]
report_checks -path_delay max -from [all_registers -clock_pins] -through $neighbour_pins \
  -to [all_registers -data_pins] -digits 4 -fields {slew cap fanout}

# Report the latest THERM
puts "== clock to therm"
report_checks -path_delay max -to [get_ports therm*] -digits 4 -fields {slew cap fanout}
