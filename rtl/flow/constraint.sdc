# Controller constraints

set period 1.0

# Clock
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cell and wire delays by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# Inputs come from kit cells in the timer, and each THERM drives one
# driver-row inverter of about 8 fF.
set_input_transition 0.15 [all_inputs]
set_load 0.008 [all_outputs]

# UP changes at the decision that drops the clock, half a period after its rise
set_input_delay [expr {$period / 2}] -clock clk [get_ports up]

# RST_N is released with EN while the controller clock rests high
# Its next rising edge comes a whole decision and floor later, so only
# recovery is checked.
set_input_delay [expr {$period / 2}] -clock clk [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# THERM only has to settle within the period, the driver row switches after it
set_output_delay 0 -clock clk [get_ports therm*]

# Give the look-ahead enable two periods
# The enable is a cycle early (rtl/ldo_controller.sv), so every path through
# the boundary gates to the clock gaters and the UP copies holds two periods.
# Their outputs name the paths because the resizer swaps the inputs of the
# UP copies. Hold stays at the launching edge.
set boundary_outputs [get_pins -quiet {boundary*/Y}]
if {[llength $boundary_outputs] == 0} {
  error "constraint.sdc: boundary gate outputs not found"
}
set_multicycle_path -setup 2 -through $boundary_outputs
set_multicycle_path -hold 1 -through $boundary_outputs
